.subckt quantizer inp inn x1p x1n x2p x2n k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn clk q0 q1 q2 q3 q4 q5 q6 ib vdd vddd vss

* summing node and preamplifier; the preamplifier's output common mode follows the ladder midpoint
xsum inp inn x1p x1n x2p x2n k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6 sp sn vss summer
xpre sp sn op on r4p ib vdd vss qpre

* thresholds
xlad refp refn r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vss ladder

* comparators, q0 at the lowest threshold; their stage tails mirror the preamplifier's bias line
xc0 op on r1p r1n clk q0 ib vdd vddd vss comparator
xc1 op on r2p r2n clk q1 ib vdd vddd vss comparator
xc2 op on r3p r3n clk q2 ib vdd vddd vss comparator
xc3 op on r4p r4n clk q3 ib vdd vddd vss comparator
xc4 op on r5p r5n clk q4 ib vdd vddd vss comparator
xc5 op on r6p r6n clk q5 ib vdd vddd vss comparator
xc6 op on r7p r7n clk q6 ib vdd vddd vss comparator

* wire estimates
cwsp sp vss 15f
cwsn sn vss 15f
cwop op vss 40f
cwon on vss 40f
cwclk clk vss 60f
cwib ib vss 30f
cw1p r1p vss 10f
cw1n r1n vss 10f
cw2p r2p vss 10f
cw2n r2n vss 10f
cw3p r3p vss 10f
cw3n r3n vss 10f
cw4p r4p vss 15f
cw4n r4n vss 10f
cw5p r5p vss 10f
cw5n r5n vss 10f
cw6p r6p vss 10f
cw6n r6n vss 10f
cw7p r7p vss 10f
cw7n r7n vss 10f
.ends
