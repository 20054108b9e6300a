.subckt dac d0 d1 d2 d3 d4 d5 d6 ioutp ioutn refp refn ib vdd vddd vss
xbias refp refn rep rep mir mir md ng pg ib vdd vss dac_bias
xarray pg ng md u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vdd vss dac_array
xswitch d0 d1 d2 d3 d4 d5 d6 u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vddd vss dac_switch

* wire estimate, outputs to the virtual grounds of integrator 1
cop ioutp vss 60f
con ioutn vss 60f
.ends
