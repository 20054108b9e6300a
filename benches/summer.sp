* summer: path weights, LSB against the ladder, k0 settling and summing pole

.include $ROOT/spice/quantizer.spice

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp 0 0.85
vrefn refn 0 0.35
iqb vdd ib 10u

* inputs through source resistance
vinp sinp 0 dc 0.6 pwl(0 0.6 60n 0.6 60.05n 0.65)
vinn sinn 0 dc 0.6 pwl(0 0.6 60n 0.6 60.05n 0.55)
rinp sinp inp 50
rinn sinn inn 50
vx x 0 0.6
rx1p x x1p 50
rx1n x x1n 50
rx2p x x2p 50
rx2n x x2n 50

* k0 bit 0 steps from refn to refp through 1 kohm, the others sit at 0.6 V
vk0p sk0p 0 dc 0.6 pwl(0 0.35 2n 0.35 2.05n 0.85)
vk0n sk0n 0 dc 0.6 pwl(0 0.85 2n 0.85 2.05n 0.35)
rk0p0 sk0p k0p0 1k
rk0n0 sk0n k0n0 1k
vkrp skrp 0 dc 0.6
vkrn skrn 0 dc 0.6
rk0p1 skrp k0p1 50
rk0p2 skrp k0p2 50
rk0p3 skrp k0p3 50
rk0p4 skrp k0p4 50
rk0p5 skrp k0p5 50
rk0p6 skrp k0p6 50
rk0n1 skrn k0n1 50
rk0n2 skrn k0n2 50
rk0n3 skrn k0n3 50
rk0n4 skrn k0n4 50
rk0n5 skrn k0n5 50
rk0n6 skrn k0n6 50

* comparators held in reset, as while k0 settles
vclk sclk 0 0
rclk sclk clk 50

xq inp inn x1p x1n x2p x2n k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn clk q0 q1 q2 q3 q4 q5 q6 ib vdd vddd 0 quantizer

.control
let period = 7.8125e-9

* b3 alone at full scale
alter vinp dc = 0.85
alter vinn dc = 0.35
alter vkrp dc = 0.6
alter vkrn dc = 0.6
op
let value = v(xq.sp) - v(xq.sn)
set sb3 = "$&value"

* k0 bits 1 to 6 at full scale, both signs, bit 0 stays at 0.6 V
alter vinp dc = 0.6
alter vinn dc = 0.6
alter vkrp dc = 0.85
alter vkrn dc = 0.35
op
let value = v(xq.sp) - v(xq.sn)
set skp = "$&value"
alter vkrp dc = 0.35
alter vkrn dc = 0.85
op
let value = v(xq.sp) - v(xq.sn)
set skn = "$&value"
let sk0 = ($skp - $skn) / 2 * 7 / 6
let k0_weight_err_pct = abs((sk0 / $sb3) / (1.0 / 1.725) - 1) * 100
echo "k0_weight_err_pct = $&k0_weight_err_pct"

* one LSB either side of zero through b3
alter vkrp dc = 0.6
alter vkrn dc = 0.6
alter vinp dc = 0.6 + 0.25 * 2 / 7 / 1.725
alter vinn dc = 0.6 - 0.25 * 2 / 7 / 1.725
op
let value = v(xq.sp) - v(xq.sn)
set sup = "$&value"
let value = v(xq.op) - v(xq.on)
set oup = "$&value"
let value = ((v(xq.r7p) - v(xq.r7n)) - (v(xq.r1p) - v(xq.r1n))) / 6
set ladder = "$&value"
alter vinp dc = 0.6 - 0.25 * 2 / 7 / 1.725
alter vinn dc = 0.6 + 0.25 * 2 / 7 / 1.725
op
let sdn = v(xq.sp) - v(xq.sn)
let odn = v(xq.op) - v(xq.on)
let gain = ($oup - odn) / ($sup - sdn)
let lsb = ($sup - sdn) / 2
let lsb_mv = lsb * 1000
let step_mv = $ladder * 1000
let lsb_err_pct = abs(lsb * gain / $ladder - 1) * 100
echo "qpre_gain = $&gain"
echo "lsb_mv = $&lsb_mv"
echo "ladder_step_mv = $&step_mv"
echo "lsb_err_pct = $&lsb_err_pct"

* k0 step at 2 ns, b3 step at 60 ns
alter vinp dc = 0.6
alter vinn dc = 0.6
tran 5p 80n 0 5p
let period = 7.8125e-9
let od = v(xq.op) - v(xq.on)
let sd = v(xq.sp) - v(xq.sn)
meas tran obefore find od at=1.99n
meas tran oafter find od at=5.4375n
meas tran ofinal find od at=45n
let k0_settled_pct = (oafter - obefore) / (ofinal - obefore) * 100
echo "k0_settled_pct = $&k0_settled_pct"
meas tran sbefore find sd at=59.99n
meas tran sfinal find sd at=79n
let s10 = sbefore + 0.1 * (sfinal - sbefore)
let s90 = sbefore + 0.9 * (sfinal - sbefore)
meas tran t10 when sd = $&s10 cross=last
meas tran t90 when sd = $&s90 cross=last
let pole_t = (t90 - t10) / 2.2 / period
echo "pole_t = $&pole_t"
.endc
.end
