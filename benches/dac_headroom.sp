dac headroom and unit current, outputs forced to 0.55 and 0.65 V
.include $ROOT/spice/dac.spice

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
xdac d0 d1 d2 d3 d4 d5 d6 ioutp ioutn refp refn ibd vdd vddd 0 dac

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

* replicas of the array's devices, terminals copied from the extracted array
egate rg 0 xdac.pg 0 1
egs rgs 0 xdac.xarray.ns 0 1
es0 rs0 0 xdac.xarray.s0 0 1
ed0 rd0 0 xdac.u0 0 1
xr0 rd0 rg rs0 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es1 rs1 0 xdac.xarray.s1 0 1
ed1 rd1 0 xdac.u1 0 1
xr1 rd1 rg rs1 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es2 rs2 0 xdac.xarray.s2 0 1
ed2 rd2 0 xdac.u2 0 1
xr2 rd2 rg rs2 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es3 rs3 0 xdac.xarray.s3 0 1
ed3 rd3 0 xdac.u3 0 1
xr3 rd3 rg rs3 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es4 rs4 0 xdac.xarray.s4 0 1
ed4 rd4 0 xdac.u4 0 1
xr4 rd4 rg rs4 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es5 rs5 0 xdac.xarray.s5 0 1
ed5 rd5 0 xdac.u5 0 1
xr5 rd5 rg rs5 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es6 rs6 0 xdac.xarray.s6 0 1
ed6 rd6 0 xdac.u6 0 1
xr6 rd6 rg rs6 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
esm rsm 0 xdac.xarray.sm 0 1
edm rdm 0 xdac.md 0 1
xrm rdm rg rsm vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
esp rsp 0 xdac.xarray.ssp 0 1
edp rdp 0 ioutp 0 1
xrp rdp rgs rsp 0 sg13_lv_nmos w=80.64u l=6u ng=14 m=1
esn rsn 0 xdac.xarray.ssn 0 1
edn rdn 0 ioutn 0 1
xrn rdn rgs rsn 0 sg13_lv_nmos w=80.64u l=6u ng=14 m=1

.control
let margins = vector(24)
let errors = vector(14)
let k = 0
let n = 0
foreach vg 0.55 0.65
  alterparam vvg = $vg
  reset
  op
  let rin = 0.1 / i(vrb)
  let itarget = (v(refp) - v(refn)) / (7 * rin)

  * units, master, sinks, replica and its mirror; the switches run in triode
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
  let margins[k] = @n.xdac.xbias.xmrep.nsg13_lv_nmos[vds] - @n.xdac.xbias.xmrep.nsg13_lv_nmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xbias.xmmir.nsg13_lv_nmos[vds] - @n.xdac.xbias.xmmir.nsg13_lv_nmos[vdss]
  let k = k + 1

  let errors[n] = abs(@n.xr0.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xr1.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xr2.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xr3.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xr4.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xr5.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xr6.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1

  let iu = @n.xr0.nsg13_lv_pmos[ids]
  echo "outputs at $vg V: rin $&rin ohm, i_u $&iu A against $&itarget A"
end

let margin_mv = 1000 * vecmin(margins)
let iu_err_pct = 100 * vecmax(errors)
echo "margin_mv = $&margin_mv"
echo "iu_err_pct = $&iu_err_pct"
.endc
.end
