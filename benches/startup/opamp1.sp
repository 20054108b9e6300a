opamp1 start-up from zero in integrator 1, next stage in place, supplies ramped over 1 us, clock stopped
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice
.include $ROOT/benches/frontend.inc

* every supply, reference and bias pin from zero over 1 us; opamp1 has a supply of its own
vdd vdd 0 pwl(0 0 1u {vdd})
vop1 vdd1 0 pwl(0 0 1u {vdd})
vop2 vdd2 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* the input comes up with the supplies, at the mid-code differential dc
vdiff diff 0 pwl(0 0 1u {0.5/7})
vcmin cmin 0 pwl(0 0 1u 0.6)
xsrc inp inn diff cmin frontend_source

* trim code 3 and the DAC code are static. With the clock stopped the integrators ramp away from the
* DAC's imbalance while the supplies come up; hold=10 (40 kOhm and 4 kOhm across the banks) brings them
* back within about 0.3 us, so that the supply current shows the opamp's own biasing.
xfe inp inn g1p g1n g1p g1n x1p x1n x1p x1n g2p g2n g2p g2n x2p x2n x2p x2n vddd vddd 0 vdd vdd1 vdd2 vddd 0 frontend ramp=1 hold=10

.tran 5n 20u uic
.control
run
let idd = -i(vop1)
meas tran ifinal find idd at=20u
let err = abs(idd / ifinal - 1)
meas tran errmax max err from=1u to=20u
if errmax < 0.01
  let settle_us = 0
else
  meas tran tlast when err=0.01 cross=last from=1u to=20u
  let settle_us = 1e6 * (tlast - 1u)
end
let xcm = 0.5 * (v(x1p) + v(x1n))
let xdm = v(x1p) - v(x1n)
meas tran xcm_final find xcm at=20u
meas tran xdm_final find xdm at=20u
echo "supply current $&ifinal A at 20 us, output common mode $&xcm_final V, differential $&xdm_final V"
echo "settle_us = $&settle_us"
.endc
.end
