.subckt dac d0 d1 d2 d3 d4 d5 d6 ioutp ioutn refp refn ib vdd vddd vss
xbias refp refn rep rep mir mir md ng pg ib vdd vss dac_bias
xarray pg ng md u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vdd vss dac_array
xswitch d0 d1 d2 d3 d4 d5 d6 u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vddd vss dac_switch

* wire estimate, unit drains across the array to the switches
cu0 u0 vss 20f
cu1 u1 vss 20f
cu2 u2 vss 20f
cu3 u3 vss 20f
cu4 u4 vss 20f
cu5 u5 vss 20f
cu6 u6 vss 20f
cmd md vss 20f

* wire estimate, outputs to the virtual grounds of integrator 1
cop ioutp vss 60f
con ioutn vss 60f
.ends
