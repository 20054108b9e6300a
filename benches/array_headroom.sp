dac array alone, unit and common-mode sink headroom, outputs at 0.55 and 0.65 V
vdd vdd 0 {vdd}
xarray md ng md u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vdd 0 dac_array

* The bench ties the master as a diode and draws I_u = 0.5 V / (7 Rin) from
* it, and biases ng with a diode of MNC's size, so the units and sinks carry
* their currents without dac_bias. Both currents are set in .control.
iref md 0 dc 17.86u
ing vdd ng dc 17.86u
xng ng ng 0 0 sg13_lv_nmos w=8u l=6u ng=2 m=1

* every unit drives its output through a copy of its switch, turned on
.param vvg=0.55
xsw0 o0 0 u0 u0 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu0 o0 0 {vvg}
xsw1 o1 0 u1 u1 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu1 o1 0 {vvg}
xsw2 o2 0 u2 u2 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu2 o2 0 {vvg}
xsw3 o3 0 u3 u3 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu3 o3 0 {vvg}
xsw4 o4 0 u4 u4 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu4 o4 0 {vvg}
xsw5 o5 0 u5 u5 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu5 o5 0 {vvg}
xsw6 o6 0 u6 u6 sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vu6 o6 0 {vvg}
vop ioutp 0 {vvg}
von ioutn 0 {vvg}

* integrator input resistor geometry at 0.6 V
vra ra 0 0.65
vrb rb 0 0.55
xrin ra rb 0 rsil w=2e-6 l=1153e-6 m=1 b=0

* The extracted array's devices carry no schematic names, so each unit and
* both sinks get a schematic replica whose terminals copy the array's
* nodes; the replica's saturation voltage is the device's.
es0 rs0 0 xarray.s0 0 1
ed0 rd0 0 u0 0 1
xr0 rd0 md rs0 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es1 rs1 0 xarray.s1 0 1
ed1 rd1 0 u1 0 1
xr1 rd1 md rs1 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es2 rs2 0 xarray.s2 0 1
ed2 rd2 0 u2 0 1
xr2 rd2 md rs2 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es3 rs3 0 xarray.s3 0 1
ed3 rd3 0 u3 0 1
xr3 rd3 md rs3 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es4 rs4 0 xarray.s4 0 1
ed4 rd4 0 u4 0 1
xr4 rd4 md rs4 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es5 rs5 0 xarray.s5 0 1
ed5 rd5 0 u5 0 1
xr5 rd5 md rs5 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
es6 rs6 0 xarray.s6 0 1
ed6 rd6 0 u6 0 1
xr6 rd6 md rs6 vdd sg13_lv_pmos w=115u l=4u ng=8 m=1
ens rns 0 xarray.ns 0 1
esp rsp 0 xarray.ssp 0 1
edp rdp 0 ioutp 0 1
xrp rdp rns rsp 0 sg13_lv_nmos w=80.64u l=6u ng=14 m=1
esn rsn 0 xarray.ssn 0 1
edn rdn 0 ioutn 0 1
xrn rdn rns rsn 0 sg13_lv_nmos w=80.64u l=6u ng=14 m=1

.control
let margins = vector(18)
let k = 0
op
let iu = 0.5 / (7 * 0.1 / i(vrb))
set iu = "$&iu"
foreach vg 0.55 0.65
  alterparam vvg = $vg
  reset
  alter iref dc = $iu
  alter ing dc = $iu
  op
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
  let margins[k] = @n.xrp.nsg13_lv_nmos[vds] - @n.xrp.nsg13_lv_nmos[vdss]
  let k = k + 1
  let margins[k] = @n.xrn.nsg13_lv_nmos[vds] - @n.xrn.nsg13_lv_nmos[vdss]
  let k = k + 1
  let iunit = i(vu0)
  let isink = -i(vop)
  echo "outputs at $vg V: unit $&iunit A for $iu A, sink $&isink A"
end

let array_margin_mv = 1000 * vecmin(margins)
echo "array_margin_mv = $&array_margin_mv"
.endc
.end
