* summer: path weights, LSB against the ladder, preamplifier gain and linearity, k0 settling and front-end delay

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

* k0 bit 0 steps from refn to refp through 1 kohm, about a retime switch, the others sit at 0.6 V
vk0p sk0p 0 dc 0.6 pwl(0 0.35 2n 0.35 2.02n 0.85)
vk0n sk0n 0 dc 0.6 pwl(0 0.85 2n 0.85 2.02n 0.35)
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

.option method=gear reltol=1e-4

.control
* loop coefficients as drawn: b3 2.0589, c1 2.9700, c2 1.3333, k0 1.3559;
* one LSB is 0.25 (2 / 7) / b3 either side at the b3 input
set period = 7.8125e-9
set b3 = 2.0589
set k0 = 1.3559
set vhi1 = 0.634693
set vlo1 = 0.565307
set vhi5 = 0.773465
set vlo5 = 0.426535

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
let k0_weight_err_pct = abs((sk0 / $sb3) / ($k0 / $b3) - 1) * 100
echo "k0_weight_err_pct = $&k0_weight_err_pct"

* preamplifier transfer through b3 at 0, +-1 and +-5 LSB at the summing node
alter vkrp dc = 0.6
alter vkrn dc = 0.6
alter vinp dc = $vhi1
alter vinn dc = $vlo1
op
let value = v(xq.sp) - v(xq.sn)
set sup = "$&value"
let value = v(xq.op) - v(xq.on)
set oup = "$&value"
let value = ((v(xq.r7p) - v(xq.r7n)) - (v(xq.r1p) - v(xq.r1n))) / 6
set ladder = "$&value"
let value = (v(xq.op) + v(xq.on)) / 2 - v(xq.r4p)
set ocm = "$&value"
alter vinp dc = $vlo1
alter vinn dc = $vhi1
op
let sdn = v(xq.sp) - v(xq.sn)
let odn = v(xq.op) - v(xq.on)
let gain = ($oup - odn) / ($sup - sdn)
let lsb = ($sup - sdn) / 2
set gain = "$&gain"
set lsb = "$&lsb"
let lsb_mv = lsb * 1000
let step_mv = $ladder * 1000
let lsb_err_pct = abs(lsb * gain / $ladder - 1) * 100
echo "qpre_gain = $&gain"
echo "lsb_mv = $&lsb_mv"
echo "ladder_step_mv = $&step_mv"
echo "lsb_err_pct = $&lsb_err_pct"
let ocm_mv = $ocm * 1000
echo "qpre_cm_err_mv = $&ocm_mv"

* drawn ratio 2 M (R_v || R_L) / R_S of the preamplifier: mirror M = 3, rppd of 1185, 1485 and 1340 ohm
let ratio = 6 * (1185 * 1485 / (1185 + 1485)) / 1340
let gain_ratio_err_pct = abs(gain / ratio - 1) * 100
echo "qpre_gain_ratio_err_pct = $&gain_ratio_err_pct"

* linearity: +-5 LSB against the small-signal gain, in LSB at the summing node
alter vinp dc = $vhi5
alter vinn dc = $vlo5
op
let value = abs((v(xq.op) - v(xq.on)) / $gain - (v(xq.sp) - v(xq.sn))) / $lsb
set l5p = "$&value"
alter vinp dc = $vlo5
alter vinn dc = $vhi5
op
let l5n = abs((v(xq.op) - v(xq.on)) / $gain - (v(xq.sp) - v(xq.sn))) / $lsb
let l5p = $l5p
let qpre_lin_lsb = l5p gt l5n ? l5p : l5n
echo "qpre_lin_lsb = $&qpre_lin_lsb"

* k0 step at 2 ns, b3 step at 60 ns; the step is read at the latch inputs of the middle comparator
alter vinp dc = 0.6
alter vinn dc = 0.6
tran 5p 80n 0 5p
let yl = v(xq.xc3.lp) - v(xq.xc3.ln)
let sd = v(xq.sp) - v(xq.sn)
meas tran lbefore find yl at=1.99n
meas tran lafter find yl at=5.4375n
meas tran lfinal find yl at=40n
let period = $period
let k0_settled_pct = (lafter - lbefore) / (lfinal - lbefore) * 100
echo "k0_settled_pct = $&k0_settled_pct"

* front-end delay: first moment of the step response at the latch inputs, from the k0 edge
let miss = 1 - (yl - lbefore) / (lfinal - lbefore)
meas tran dmoment integ miss from=2n to=40n
let delay_t = dmoment / period
echo "delay_t = $&delay_t"
meas tran sbefore find sd at=1.99n
meas tran sfinal find sd at=40n
let smiss = 1 - (sd - sbefore) / (sfinal - sbefore)
meas tran smoment integ smiss from=2n to=40n
let delay_sum_t = smoment / period
echo "delay_sum_t = $&delay_sum_t"

* summing-node pole from the b3 step
meas tran sbefore2 find sd at=59.99n
meas tran sfinal2 find sd at=79n
let s10 = sbefore2 + 0.1 * (sfinal2 - sbefore2)
let s90 = sbefore2 + 0.9 * (sfinal2 - sbefore2)
meas tran t10 when sd = $&s10 cross=last
meas tran t90 when sd = $&s90 cross=last
let pole_t = (t90 - t10) / 2.2 / period
echo "pole_t = $&pole_t"
.endc
.end
