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
  let margins[k] = @n.xdac.xarray.xmu0.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu0.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmu1.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu1.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmu2.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu2.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmu3.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu3.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmu4.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu4.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmu5.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu5.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmu6.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmu6.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmm.nsg13_lv_pmos[vds] - @n.xdac.xarray.xmm.nsg13_lv_pmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmsp.nsg13_lv_nmos[vds] - @n.xdac.xarray.xmsp.nsg13_lv_nmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xarray.xmsn.nsg13_lv_nmos[vds] - @n.xdac.xarray.xmsn.nsg13_lv_nmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xbias.xmrep.nsg13_lv_nmos[vds] - @n.xdac.xbias.xmrep.nsg13_lv_nmos[vdss]
  let k = k + 1
  let margins[k] = @n.xdac.xbias.xmmir.nsg13_lv_nmos[vds] - @n.xdac.xbias.xmmir.nsg13_lv_nmos[vdss]
  let k = k + 1

  let errors[n] = abs(@n.xdac.xarray.xmu0.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xdac.xarray.xmu1.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xdac.xarray.xmu2.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xdac.xarray.xmu3.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xdac.xarray.xmu4.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xdac.xarray.xmu5.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1
  let errors[n] = abs(@n.xdac.xarray.xmu6.nsg13_lv_pmos[ids] / itarget - 1)
  let n = n + 1

  let iu = @n.xdac.xarray.xmu0.nsg13_lv_pmos[ids]
  echo "outputs at $vg V: rin $&rin ohm, i_u $&iu A against $&itarget A"
end

let margin_mv = 1000 * vecmin(margins)
let iu_err_pct = 100 * vecmax(errors)
echo "margin_mv = $&margin_mv"
echo "iu_err_pct = $&iu_err_pct"
.endc
.end
