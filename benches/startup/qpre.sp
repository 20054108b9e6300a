* qpre start-up: every supply, reference and bias pin ramped from 0 over 1 us, clock stopped

* the preamplifier has a supply of its own so that its current can be read alone
vvddq vddq 0 pwl(0 0 1u {vdd})
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 1u {vddd})
vrefp refp 0 pwl(0 0 1u 0.85)
vrefn refn 0 pwl(0 0 1u 0.35)
iib vddq ib pwl(0 0 1u 10u)

* summing node at the opamps' common mode, through about the summer's own resistance
vcm cm 0 pwl(0 0 1u 0.6)
rsp cm sp 1.3k
rsn cm sn 1.3k
csp sp 0 15f
csn sn 0 15f

vclk clk 0 0
xpre sp sn op on r4p ib vddq 0 qpre
xlad refp refn r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n 0 ladder
xc0 op on r1p r1n clk q0 ib vdd vddd 0 comparator
xc1 op on r2p r2n clk q1 ib vdd vddd 0 comparator
xc2 op on r3p r3n clk q2 ib vdd vddd 0 comparator
xc3 op on r4p r4n clk q3 ib vdd vddd 0 comparator
xc4 op on r5p r5n clk q4 ib vdd vddd 0 comparator
xc5 op on r6p r6n clk q5 ib vdd vddd 0 comparator
xc6 op on r7p r7n clk q6 ib vdd vddd 0 comparator
cwop op 0 40f
cwon on 0 40f

.option method=gear reltol=1e-4
.control
tran 2n 20u 0 10n uic
let idd = -i(vvddq)
meas tran ifinal find idd at=20u
let miss = abs(idd - ifinal) / abs(ifinal)
let tlast = 1u
meas tran tlast when miss=0.01 cross=last
let settle = tlast gt 1u ? tlast - 1u : 0
let settle_us = settle * 1e6
echo "settle_us = $&settle_us"
let ifinal_ua = ifinal * 1e6
echo "idd_final_ua = $&ifinal_ua"
.endc
.end
