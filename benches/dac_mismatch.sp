dac unit mismatch, seven unit currents at mid code, outputs at 0.6 V
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 1
rrefn refn_s refn 1
iibias vdd ibias 10u

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd 0 bias
rbo1 ibo1 0 20k
rbo2 ibo2 0 20k
rbq ibq 0 20k

* the dac of spice/dac.spice, with an ammeter in each unit's drain
xdacbias refp refn rep rep mir mir md ng pg ibd vdd 0 dac_bias
xarray pg ng md a0 a1 a2 a3 a4 a5 a6 ioutp ioutn vdd 0 dac_array
xswitch d0 d1 d2 d3 d4 d5 d6 u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vddd 0 dac_switch
va0 a0 u0 0
va1 a1 u1 0
va2 a2 u2 0
va3 a3 u3 0
va4 a4 u4 0
va5 a5 u5 0
va6 a6 u6 0

* mid code 0001111
vd0 d0s 0 {vddd}
vd1 d1s 0 {vddd}
vd2 d2s 0 {vddd}
vd3 d3s 0 {vddd}
vd4 d4s 0 0
vd5 d5s 0 0
vd6 d6s 0 0
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
rd6 d6s d6 50

* virtual grounds forced through 10 ohm
vop op 0 0.6
von on 0 0.6
rop op ioutp 10
ron on ioutn 10

.control
op
let iu = vector(7)
let iu[0] = i(va0)
let iu[1] = i(va1)
let iu[2] = i(va2)
let iu[3] = i(va3)
let iu[4] = i(va4)
let iu[5] = i(va5)
let iu[6] = i(va6)
let iu_mean = mean(iu)
let iu_var = mean((iu - iu_mean) * (iu - iu_mean)) * 7 / 6

* The deviation of seven units underestimates sigma on average by the
* factor c4(7) = 0.9594, which is divided out.
let unit_sigma_pct = 100 * sqrt(iu_var) / iu_mean / 0.9594
let iu_ua = 1e6 * iu_mean
echo "iu_ua = $&iu_ua"
echo "unit_sigma_pct = $&unit_sigma_pct"
.endc
.end
