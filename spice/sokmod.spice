.subckt sokmod inp inn refp refn ibias clk trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 vdd vddd vss

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd vss bias

* integrator 1 and the dac meet at the virtual grounds vg1p, vg1n
xint1 inp inn vg1p vg1n x1p x1n trim0 trim1 trim2 vcm ibo1 vdd vss integrator1
xdac dout0 dout1 dout2 dout3 dout4 dout5 dout6 vg1p vg1n refp refn ibd vdd vddd vss dac

* feed-in crossed: b2 = -0.1
xint2 x1p x1n inn inp x2p x2n trim0 trim1 trim2 vcm ibo2 vdd vss integrator2

xquant inp inn x1p x1n x2p x2n
+ k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn clk q0 q1 q2 q3 q4 q5 q6 ibq vdd vddd vss quantizer

xretime clk q0 q1 q2 q3 q4 q5 q6 dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn vddd vss retime

* wire estimates
cw_vg1p vg1p vss 30f
cw_vg1n vg1n vss 30f
cw_x1p x1p vss 25f
cw_x1n x1n vss 25f
cw_x2p x2p vss 20f
cw_x2n x2n vss 20f
cw_dout0 dout0 vss 15f
cw_dout1 dout1 vss 15f
cw_dout2 dout2 vss 15f
cw_dout3 dout3 vss 15f
cw_dout4 dout4 vss 15f
cw_dout5 dout5 vss 15f
cw_dout6 dout6 vss 15f
.ends
