integrators 1 and 2 in the circuit, common-mode step of 50 mV at the modulator input, trim codes 0 and 7
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice
.include $ROOT/benches/frontend.inc

.param offset = {0.5/7}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vdiff diff 0 {offset}
vlo lo 0 0
vhi hi 0 {vddd}

* 0.6 to 0.65 V at 50 ns with a 1 ns edge, through the 10 Ohm source
vcmin cmin 0 pwl(0 0.6 50n 0.6 51n 0.65)

xs0 inp0 inn0 diff cmin frontend_source
x0 inp0 inn0 g1p0 g1n0 g1p0 g1n0 x1p0 x1n0 x1p0 x1n0 g2p0 g2n0 g2p0 g2n0 x2p0 x2n0 x2p0 x2n0 lo lo lo vdd vdd vdd vddd 0 frontend
xs7 inp7 inn7 diff cmin frontend_source
x7 inp7 inn7 g1p7 g1n7 g1p7 g1n7 x1p7 x1n7 x1p7 x1n7 g2p7 g2n7 g2p7 g2n7 x2p7 x2n7 x2p7 x2n7 hi hi hi vdd vdd vdd vddd 0 frontend

.control
set wr_singlescale
set wr_vecnames

* input offset that holds both integrators near zero, refined on a 5 uV grid because a crossing read
* off the 100 uV grid alone left integrator 2 saturated at slow_cold
dc vdiff 0.0694 0.0794 100u
let x2d = v(x2p0) - v(x2n0)
meas dc coarse_offset_v when x2d=0 cross=1
let lower = coarse_offset_v - 150u
let upper = coarse_offset_v + 150u
set lower = "$&lower"
set upper = "$&upper"
dc vdiff $lower $upper 5u
let x2d = v(x2p0) - v(x2n0)
meas dc input_offset_v when x2d=0 cross=1
set found = "$&input_offset_v"
alterparam offset = $found
reset

tran 0.1n 650n
let x1cm0 = 0.5 * (v(x1p0) + v(x1n0))
let x2cm0 = 0.5 * (v(x2p0) + v(x2n0))
let x1cm7 = 0.5 * (v(x1p7) + v(x1n7))
let x2cm7 = 0.5 * (v(x2p7) + v(x2n7))
let x1dm0 = v(x1p0) - v(x1n0)
let x2dm0 = v(x2p0) - v(x2n0)
let incm = 0.5 * (v(inp0) + v(inn0))
wrdata cm_step.dat incm x1cm0 x2cm0 x1cm7 x2cm7 x1dm0 x2dm0
.endc
.end
