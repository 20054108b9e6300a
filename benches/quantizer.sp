* quantizer: thresholds from a slow ramp, decision delay and power at 128 MHz

.include $ROOT/spice/quantizer.spice

.param period = 7.8125n
.param gainin = 1.974

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp 0 0.85
vrefn refn 0 0.35
iqb vdd ib 10u

* summing node: two clocks at -300 mV, ramp -120 to +120 mV, 0.25 LSB either side of zero,
* then two clocks at +300 mV, so that every comparator toggles at least once
vinp sinp 0 pwl(0 {0.6 - gainin * 0.300} 10n {0.6 - gainin * 0.300} 10.05n {0.6 - gainin * 0.120}
+ 1181.875n {0.6 + gainin * 0.120} 1193.406n {0.6 + gainin * 0.120} 1193.456n {0.6 - gainin * 0.00525}
+ 1209.031n {0.6 - gainin * 0.00525} 1209.081n {0.6 + gainin * 0.00525}
+ 1224.656n {0.6 + gainin * 0.00525} 1224.706n {0.6 + gainin * 0.300})
vinn sinn 0 pwl(0 {0.6 + gainin * 0.300} 10n {0.6 + gainin * 0.300} 10.05n {0.6 + gainin * 0.120}
+ 1181.875n {0.6 - gainin * 0.120} 1193.406n {0.6 - gainin * 0.120} 1193.456n {0.6 + gainin * 0.00525}
+ 1209.031n {0.6 + gainin * 0.00525} 1209.081n {0.6 - gainin * 0.00525}
+ 1224.656n {0.6 - gainin * 0.00525} 1224.706n {0.6 - gainin * 0.300})
rinp sinp inp 50
rinn sinn inn 50
vx x 0 0.6
rx1p x x1p 50
rx1n x x1n 50
rx2p x x2p 50
rx2n x x2n 50
rk0p0 x k0p0 50
rk0p1 x k0p1 50
rk0p2 x k0p2 50
rk0p3 x k0p3 50
rk0p4 x k0p4 50
rk0p5 x k0p5 50
rk0p6 x k0p6 50
rk0n0 x k0n0 50
rk0n1 x k0n1 50
rk0n2 x k0n2 50
rk0n3 x k0n3 50
rk0n4 x k0n4 50
rk0n5 x k0n5 50
rk0n6 x k0n6 50

* clock through 50 ohm, rising edges start at 2 ns + n T
vclk sclk 0 pulse(0 {vddd} 2n 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

xq inp inn x1p x1n x2p x2n k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn clk q0 q1 q2 q3 q4 q5 q6 ib vdd vddd 0 quantizer

.option method=gear reltol=1e-4

.control
save q0 q1 q2 q3 q4 q5 q6 clk sclk vdd vddd xq.sp xq.sn vvdd#branch vvddd#branch vrefp#branch vrefn#branch vclk#branch
tran 10p 1244n 0 50p
let sd = (v(xq.sp) - v(xq.sn)) * 1000
let vhalf = 0.5 * vecmax(v(sclk))
let slope = 240 / (1181.875e-9 - 10.05e-9) * 7.8125e-9

* thresholds referred to the summing node, in mV
meas tran tq0 when v(q0) = vhalf rise=1 td=12n
meas tran tq1 when v(q1) = vhalf rise=1 td=12n
meas tran tq2 when v(q2) = vhalf rise=1 td=12n
meas tran tq3 when v(q3) = vhalf rise=1 td=12n
meas tran tq4 when v(q4) = vhalf rise=1 td=12n
meas tran tq5 when v(q5) = vhalf rise=1 td=12n
meas tran tq6 when v(q6) = vhalf rise=1 td=12n
meas tran s0 find sd at=tq0
meas tran s1 find sd at=tq1
meas tran s2 find sd at=tq2
meas tran s3 find sd at=tq3
meas tran s4 find sd at=tq4
meas tran s5 find sd at=tq5
meas tran s6 find sd at=tq6
let thr0_mv = s0 - slope / 2
let thr1_mv = s1 - slope / 2
let thr2_mv = s2 - slope / 2
let thr3_mv = s3 - slope / 2
let thr4_mv = s4 - slope / 2
let thr5_mv = s5 - slope / 2
let thr6_mv = s6 - slope / 2
echo "thr0_mv = $&thr0_mv"
echo "thr1_mv = $&thr1_mv"
echo "thr2_mv = $&thr2_mv"
echo "thr3_mv = $&thr3_mv"
echo "thr4_mv = $&thr4_mv"
echo "thr5_mv = $&thr5_mv"
echo "thr6_mv = $&thr6_mv"


* worst threshold against nominal, in LSB at the summing node
let lsb_mv = 21.0
let e0 = abs(thr0_mv + 3 * lsb_mv)
let e1 = abs(thr1_mv + 2 * lsb_mv)
let e2 = abs(thr2_mv + lsb_mv)
let e3 = abs(thr3_mv)
let e4 = abs(thr4_mv - lsb_mv)
let e5 = abs(thr5_mv - 2 * lsb_mv)
let e6 = abs(thr6_mv - 3 * lsb_mv)
* ngspice takes > in a let line for output redirection, so gt is used
let worst = e0 gt e1 ? e0 : e1
let worst = worst gt e2 ? worst : e2
let worst = worst gt e3 ? worst : e3
let worst = worst gt e4 ? worst : e4
let worst = worst gt e5 ? worst : e5
let worst = worst gt e6 ? worst : e6
let thr_err_lsb = worst / lsb_mv
echo "thr_err_lsb = $&thr_err_lsb"

* decision delay at 0.25 LSB overdrive, clock edge to q3
meas tran tfall trig v(clk) val=vhalf rise=1 td=1195n targ v(q3) val=vhalf fall=1 td=1195n
meas tran trise trig v(clk) val=vhalf rise=1 td=1211n targ v(q3) val=vhalf rise=1 td=1211n
let t_decide_ns = (tfall gt trise ? tfall : trise) * 1e9
echo "t_decide_ns = $&t_decide_ns"

* power from supplies, references and clock source
let pclk = -v(sclk) * vclk#branch
let psup = -(v(vdd) * vvdd#branch + v(vddd) * vvddd#branch + 0.85 * vrefp#branch + 0.35 * vrefn#branch)
meas tran psupavg avg psup from=100n to=1100n
meas tran pclkavg avg pclk from=100n to=1100n
let power_mw = (psupavg + pclkavg) * 1000
echo "power_mw = $&power_mw"
.endc
.end
