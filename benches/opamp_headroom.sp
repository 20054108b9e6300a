opamp headroom and output common mode in the integrators' own operating point
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice
.include $ROOT/benches/frontend.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vdiff diff 0 {0.5/7}
vcmin cmin 0 0.6
xsrc inp inn diff cmin frontend_source
xfe inp inn g1p g1n g1p g1n x1p x1n x1p x1n g2p g2n g2p g2n x2p x2n x2p x2n t0 t1 t2 vdd vdd vdd vddd 0 frontend

* trim code 3, static
vt0 t0 0 {vddd}
vt1 t1 0 {vddd}
vt2 t2 0 0

.control
* input offset that holds both integrators near zero: a dc sweep finds where x2 crosses zero
dc vdiff 0.0694 0.0794 20u
let x2d = v(x2p) - v(x2n)
meas dc input_offset_v when x2d=0 cross=1
set offset = "$&input_offset_v"
alter vdiff dc = $offset
op
let x1d = 1000 * (v(x1p) - v(x1n))
let x2d = 1000 * (v(x2p) - v(x2n))
echo "input offset $offset V leaves x1 at $&x1d mV and x2 at $&x2d mV"

* opamp1
let opamp1_margin = vector(29)
let opamp1_margin[0] = @n.xfe.xamp1.xm1.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm1.nsg13_lv_nmos[vdss]
let opamp1_margin[1] = @n.xfe.xamp1.xm2.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm2.nsg13_lv_nmos[vdss]
let opamp1_margin[2] = @n.xfe.xamp1.xm3.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm3.nsg13_lv_nmos[vdss]
let opamp1_margin[3] = @n.xfe.xamp1.xm4.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm4.nsg13_lv_pmos[vdss]
let opamp1_margin[4] = @n.xfe.xamp1.xm5.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm5.nsg13_lv_pmos[vdss]
let opamp1_margin[5] = @n.xfe.xamp1.xm6.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm6.nsg13_lv_pmos[vdss]
let opamp1_margin[6] = @n.xfe.xamp1.xm7.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm7.nsg13_lv_pmos[vdss]
let opamp1_margin[7] = @n.xfe.xamp1.xm8.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm8.nsg13_lv_pmos[vdss]
let opamp1_margin[8] = @n.xfe.xamp1.xm9.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm9.nsg13_lv_pmos[vdss]
let opamp1_margin[9] = @n.xfe.xamp1.xm10.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm10.nsg13_lv_nmos[vdss]
let opamp1_margin[10] = @n.xfe.xamp1.xm11.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm11.nsg13_lv_nmos[vdss]
let opamp1_margin[11] = @n.xfe.xamp1.xm12.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm12.nsg13_lv_nmos[vdss]
let opamp1_margin[12] = @n.xfe.xamp1.xm13.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm13.nsg13_lv_nmos[vdss]
let opamp1_margin[13] = @n.xfe.xamp1.xm14.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm14.nsg13_lv_pmos[vdss]
let opamp1_margin[14] = @n.xfe.xamp1.xm15.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm15.nsg13_lv_pmos[vdss]
let opamp1_margin[15] = @n.xfe.xamp1.xm16.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm16.nsg13_lv_nmos[vdss]
let opamp1_margin[16] = @n.xfe.xamp1.xm17.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm17.nsg13_lv_nmos[vdss]
let opamp1_margin[17] = @n.xfe.xamp1.xm18.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm18.nsg13_lv_nmos[vdss]
let opamp1_margin[18] = @n.xfe.xamp1.xm19.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm19.nsg13_lv_pmos[vdss]
let opamp1_margin[19] = @n.xfe.xamp1.xm20.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm20.nsg13_lv_pmos[vdss]
let opamp1_margin[20] = @n.xfe.xamp1.xm21.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm21.nsg13_lv_nmos[vdss]
let opamp1_margin[21] = @n.xfe.xamp1.xm22.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm22.nsg13_lv_nmos[vdss]
let opamp1_margin[22] = @n.xfe.xamp1.xm23.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm23.nsg13_lv_pmos[vdss]
let opamp1_margin[23] = @n.xfe.xamp1.xm24.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm24.nsg13_lv_nmos[vdss]
let opamp1_margin[24] = @n.xfe.xamp1.xm25.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm25.nsg13_lv_pmos[vdss]
let opamp1_margin[25] = @n.xfe.xamp1.xm26.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm26.nsg13_lv_nmos[vdss]
let opamp1_margin[26] = @n.xfe.xamp1.xm27.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm27.nsg13_lv_nmos[vdss]
let opamp1_margin[27] = @n.xfe.xamp1.xm28.nsg13_lv_pmos[vds] - @n.xfe.xamp1.xm28.nsg13_lv_pmos[vdss]
let opamp1_margin[28] = @n.xfe.xamp1.xm29.nsg13_lv_nmos[vds] - @n.xfe.xamp1.xm29.nsg13_lv_nmos[vdss]
let opamp1_mv = 1000 * opamp1_margin
let opamp1_worst = vecmin(opamp1_mv)
echo "opamp1 Vds - Vdsat, M1 to M29 in mV:"
print opamp1_mv
* opamp2
let opamp2_margin = vector(29)
let opamp2_margin[0] = @n.xfe.xamp2.xm1.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm1.nsg13_lv_nmos[vdss]
let opamp2_margin[1] = @n.xfe.xamp2.xm2.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm2.nsg13_lv_nmos[vdss]
let opamp2_margin[2] = @n.xfe.xamp2.xm3.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm3.nsg13_lv_nmos[vdss]
let opamp2_margin[3] = @n.xfe.xamp2.xm4.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm4.nsg13_lv_pmos[vdss]
let opamp2_margin[4] = @n.xfe.xamp2.xm5.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm5.nsg13_lv_pmos[vdss]
let opamp2_margin[5] = @n.xfe.xamp2.xm6.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm6.nsg13_lv_pmos[vdss]
let opamp2_margin[6] = @n.xfe.xamp2.xm7.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm7.nsg13_lv_pmos[vdss]
let opamp2_margin[7] = @n.xfe.xamp2.xm8.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm8.nsg13_lv_pmos[vdss]
let opamp2_margin[8] = @n.xfe.xamp2.xm9.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm9.nsg13_lv_pmos[vdss]
let opamp2_margin[9] = @n.xfe.xamp2.xm10.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm10.nsg13_lv_nmos[vdss]
let opamp2_margin[10] = @n.xfe.xamp2.xm11.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm11.nsg13_lv_nmos[vdss]
let opamp2_margin[11] = @n.xfe.xamp2.xm12.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm12.nsg13_lv_nmos[vdss]
let opamp2_margin[12] = @n.xfe.xamp2.xm13.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm13.nsg13_lv_nmos[vdss]
let opamp2_margin[13] = @n.xfe.xamp2.xm14.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm14.nsg13_lv_pmos[vdss]
let opamp2_margin[14] = @n.xfe.xamp2.xm15.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm15.nsg13_lv_pmos[vdss]
let opamp2_margin[15] = @n.xfe.xamp2.xm16.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm16.nsg13_lv_nmos[vdss]
let opamp2_margin[16] = @n.xfe.xamp2.xm17.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm17.nsg13_lv_nmos[vdss]
let opamp2_margin[17] = @n.xfe.xamp2.xm18.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm18.nsg13_lv_nmos[vdss]
let opamp2_margin[18] = @n.xfe.xamp2.xm19.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm19.nsg13_lv_pmos[vdss]
let opamp2_margin[19] = @n.xfe.xamp2.xm20.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm20.nsg13_lv_pmos[vdss]
let opamp2_margin[20] = @n.xfe.xamp2.xm21.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm21.nsg13_lv_nmos[vdss]
let opamp2_margin[21] = @n.xfe.xamp2.xm22.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm22.nsg13_lv_nmos[vdss]
let opamp2_margin[22] = @n.xfe.xamp2.xm23.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm23.nsg13_lv_pmos[vdss]
let opamp2_margin[23] = @n.xfe.xamp2.xm24.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm24.nsg13_lv_nmos[vdss]
let opamp2_margin[24] = @n.xfe.xamp2.xm25.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm25.nsg13_lv_pmos[vdss]
let opamp2_margin[25] = @n.xfe.xamp2.xm26.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm26.nsg13_lv_nmos[vdss]
let opamp2_margin[26] = @n.xfe.xamp2.xm27.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm27.nsg13_lv_nmos[vdss]
let opamp2_margin[27] = @n.xfe.xamp2.xm28.nsg13_lv_pmos[vds] - @n.xfe.xamp2.xm28.nsg13_lv_pmos[vdss]
let opamp2_margin[28] = @n.xfe.xamp2.xm29.nsg13_lv_nmos[vds] - @n.xfe.xamp2.xm29.nsg13_lv_nmos[vdss]
let opamp2_mv = 1000 * opamp2_margin
let opamp2_worst = vecmin(opamp2_mv)
echo "opamp2 Vds - Vdsat, M1 to M29 in mV:"
print opamp2_mv

let cm1_err = 1000 * abs(0.5 * (v(x1p) + v(x1n)) - 0.6)
let cm2_err = 1000 * abs(0.5 * (v(x2p) + v(x2n)) - 0.6)
let vg1_cm = 0.5 * (v(g1p) + v(g1n))
let vg2_cm = 0.5 * (v(g2p) + v(g2n))
echo "output common mode: opamp1 $&cm1_err mV, opamp2 $&cm2_err mV from 0.6 V"
echo "virtual grounds: integrator 1 $&vg1_cm V, integrator 2 $&vg2_cm V"
let headroom_mv = min(opamp1_worst, opamp2_worst)
let out_cm_err_mv = max(cm1_err, cm2_err)
if abs(x1d) < 20 and abs(x2d) < 20
  echo "headroom_mv = $&headroom_mv"
  echo "out_cm_err_mv = $&out_cm_err_mv"
else
  echo "no operating point with both integrators inside 20 mV of zero: no figures"
end
.endc
.end
