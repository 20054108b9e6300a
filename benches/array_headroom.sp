dac array headroom and unit currents, array among its bias and switches, outputs at 0.55 and 0.65 V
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
.param vvg=0.55
vop op 0 {vvg}
von on 0 {vvg}
rop op ioutp 10
ron on ioutn 10

* integrator input resistor geometry at 0.6 V
vra ra 0 0.65
vrb rb 0 0.55
xrin ra rb 0 rsil w=2e-6 l=1153e-6 m=1 b=0

* The extracted array's devices carry no schematic names, so each unit,
* the master and both sinks get a schematic replica whose terminals copy
* the array's nodes; the replica's saturation voltage is the device's.
es0 rs0 0 xarray.s0 0 1
ed0 rd0 0 u0 0 1
xr0 rd0 pg rs0 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es1 rs1 0 xarray.s1 0 1
ed1 rd1 0 u1 0 1
xr1 rd1 pg rs1 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es2 rs2 0 xarray.s2 0 1
ed2 rd2 0 u2 0 1
xr2 rd2 pg rs2 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es3 rs3 0 xarray.s3 0 1
ed3 rd3 0 u3 0 1
xr3 rd3 pg rs3 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es4 rs4 0 xarray.s4 0 1
ed4 rd4 0 u4 0 1
xr4 rd4 pg rs4 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es5 rs5 0 xarray.s5 0 1
ed5 rd5 0 u5 0 1
xr5 rd5 pg rs5 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es6 rs6 0 xarray.s6 0 1
ed6 rd6 0 u6 0 1
xr6 rd6 pg rs6 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
esm rsm 0 xarray.sm 0 1
edm rdm 0 md 0 1
xrm rdm pg rsm vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
ens rns 0 xarray.ns 0 1
esp rsp 0 xarray.ssp 0 1
edp rdp 0 ioutp 0 1
xrp rdp rns rsp 0 sg13_lv_nmos w=80.64u l=6u ng=14 m=1
esn rsn 0 xarray.ssn 0 1
edn rdn 0 ioutn 0 1
xrn rdn rns rsn 0 sg13_lv_nmos w=80.64u l=6u ng=14 m=1

.control
let margins = vector(20)
let errors = vector(2)
let spreads = vector(2)
let k = 0
let n = 0
foreach vg 0.55 0.65
  alterparam vvg = $vg
  reset
  op
  let rin = 0.1 / i(vrb)
  let itarget = (v(refp) - v(refn)) / (7 * rin)

  let margins[k] = @n.xr0.nsg13_lv_pmos[vds] - @n.xr0.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xr1.nsg13_lv_pmos[vds] - @n.xr1.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xr2.nsg13_lv_pmos[vds] - @n.xr2.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xr3.nsg13_lv_pmos[vds] - @n.xr3.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xr4.nsg13_lv_pmos[vds] - @n.xr4.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xr5.nsg13_lv_pmos[vds] - @n.xr5.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xr6.nsg13_lv_pmos[vds] - @n.xr6.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xrm.nsg13_lv_pmos[vds] - @n.xrm.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xrp.nsg13_lv_nmos[vds] - @n.xrp.nsg13_lv_nmos[vdss]
  let k = k + 1
  let margins[k] = @n.xrn.nsg13_lv_nmos[vds] - @n.xrn.nsg13_lv_nmos[vdss]
  let k = k + 1
  let iu = vector(7)
  let iu[0] = i(va0)
  let iu[1] = i(va1)
  let iu[2] = i(va2)
  let iu[3] = i(va3)
  let iu[4] = i(va4)
  let iu[5] = i(va5)
  let iu[6] = i(va6)
  let iu_mean = mean(iu)
  let errors[n] = vecmax(abs(iu / itarget - 1))
  let spreads[n] = vecmax(abs(iu / iu_mean - 1))
  let n = n + 1
  echo "outputs at $vg V: rin $&rin ohm, mean unit $&iu_mean A against $&itarget A"
end

let array_margin_mv = 1000 * vecmin(margins)
let iu_err_pct = 100 * vecmax(errors)
let spread_pct = 100 * vecmax(spreads)
echo "array_margin_mv = $&array_margin_mv"
echo "iu_err_pct = $&iu_err_pct"
echo "spread_pct = $&spread_pct"
.endc
.end
