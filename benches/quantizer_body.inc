* quantizer bench body: thresholds from a clocked ramp, decision delay and power
* the deck that includes this sets cm, the summing node's common mode, and nramp, the ramp's clocks
.param period = 7.8125n
.param gainin = 3.7487
.param lsb = 18.509m

* summing node: three clocks at -5 LSB, a ramp to +5 LSB over nramp clocks, two clocks at +5 LSB,
* then +0.25, -0.25 and +0.25 LSB for two clocks each to time the decision; the steps come 0.55 T
* after a rising clock edge, as the DAC and k0 do in the loop
.param tr0 = {3 * period}
.param tr1 = {tr0 + nramp * period}
.param td0 = {tr1 + 2 * period + 2n + 0.55 * period}
.param td1 = {td0 + 2 * period}
.param td2 = {td1 + 2 * period}
.param td3 = {td2 + 2 * period}
.param vin = {gainin * lsb / 2}
vinp sinp 0 pwl(0 {cm - 5 * vin} {tr0} {cm - 5 * vin} {tr1} {cm + 5 * vin} {td0} {cm + 5 * vin}
+ {td0 + 50p} {cm + 0.25 * vin} {td1} {cm + 0.25 * vin} {td1 + 50p} {cm - 0.25 * vin}
+ {td2} {cm - 0.25 * vin} {td2 + 50p} {cm + 0.25 * vin} {td3} {cm + 0.25 * vin})
vinn sinn 0 pwl(0 {cm + 5 * vin} {tr0} {cm + 5 * vin} {tr1} {cm - 5 * vin} {td0} {cm - 5 * vin}
+ {td0 + 50p} {cm - 0.25 * vin} {td1} {cm - 0.25 * vin} {td1 + 50p} {cm + 0.25 * vin}
+ {td2} {cm + 0.25 * vin} {td2 + 50p} {cm - 0.25 * vin} {td3} {cm - 0.25 * vin})
rinp sinp inp 50
rinn sinn inn 50

* the other summer inputs sit at the common mode, so the summing node's common mode is cm
vx x 0 {cm}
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

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp 0 0.85
vrefn refn 0 0.35
iqb vdd ib 10u

* 128 MHz clock through 50 ohm, rising edges at 2 ns + n T
vclk sclk 0 pulse(0 {vddd} 2n 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

* the ramp's length, read back after the run
vnramp nramp 0 {nramp}

xq inp inn x1p x1n x2p x2n k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn clk q0 q1 q2 q3 q4 q5 q6 ib vdd vddd 0 quantizer

.option method=gear reltol=1e-4

.control
save nramp q0 q1 q2 q3 q4 q5 q6 clk sclk vdd vddd xq.sp xq.sn vvdd#branch vvddd#branch vrefp#branch vrefn#branch vclk#branch
let period = 7.8125e-9
let lsb_mv = 18.509
op
let nramp = v(nramp)
set nramp = "$&nramp"
let tr0 = 3 * period
let tr1 = tr0 + nramp * period
let td0 = tr1 + 2 * period + 2e-9 + 0.55 * period
let td1 = td0 + 2 * period
let td2 = td1 + 2 * period
let tstop = td2 + 2 * period
set tstop = "$&tstop"
set tr0 = "$&tr0"
set tr1 = "$&tr1"
set td1 = "$&td1"
set td2 = "$&td2"
tran 10p $tstop 0 50p
let period = 7.8125e-9
let lsb_mv = 18.509
let nramp = $nramp
let tr0 = $tr0
let tr1 = $tr1
let td1 = $td1
let td2 = $td2
let sd = (v(xq.sp) - v(xq.sn)) * 1000
let vhalf = 0.5 * vecmax(v(sclk))
let step_mv = 10 * lsb_mv / nramp

* a comparator that never rises inside the ramp leaves its time at -1 and fails the bench
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
meas tran t0 when v(q0) = vhalf rise=1 from=$&tr0 to=$&tr1
meas tran t1 when v(q1) = vhalf rise=1 from=$&tr0 to=$&tr1
meas tran t2 when v(q2) = vhalf rise=1 from=$&tr0 to=$&tr1
meas tran t3 when v(q3) = vhalf rise=1 from=$&tr0 to=$&tr1
meas tran t4 when v(q4) = vhalf rise=1 from=$&tr0 to=$&tr1
meas tran t5 when v(q5) = vhalf rise=1 from=$&tr0 to=$&tr1
meas tran t6 when v(q6) = vhalf rise=1 from=$&tr0 to=$&tr1
let missing = 0
if t0 lt 0
  echo "quantizer: q0 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end
if t1 lt 0
  echo "quantizer: q1 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end
if t2 lt 0
  echo "quantizer: q2 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end
if t3 lt 0
  echo "quantizer: q3 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end
if t4 lt 0
  echo "quantizer: q4 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end
if t5 lt 0
  echo "quantizer: q5 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end
if t6 lt 0
  echo "quantizer: q6 has no transition inside the +-5 LSB ramp"
  let missing = missing + 1
end

* summing node 0.1 ns before the clock edge that decided each rise, less half a clock's ramp step;
* read before the edge, so that the latches' kickback at the edge is not in the figure
let e0 = 2e-9 + floor((t0 - 2e-9) / period) * period - 0.1e-9
let e1 = 2e-9 + floor((t1 - 2e-9) / period) * period - 0.1e-9
let e2 = 2e-9 + floor((t2 - 2e-9) / period) * period - 0.1e-9
let e3 = 2e-9 + floor((t3 - 2e-9) / period) * period - 0.1e-9
let e4 = 2e-9 + floor((t4 - 2e-9) / period) * period - 0.1e-9
let e5 = 2e-9 + floor((t5 - 2e-9) / period) * period - 0.1e-9
let e6 = 2e-9 + floor((t6 - 2e-9) / period) * period - 0.1e-9
meas tran s0 find sd at=e0
meas tran s1 find sd at=e1
meas tran s2 find sd at=e2
meas tran s3 find sd at=e3
meas tran s4 find sd at=e4
meas tran s5 find sd at=e5
meas tran s6 find sd at=e6
let d0 = abs(s0 - step_mv / 2 + 3 * lsb_mv)
let d1 = abs(s1 - step_mv / 2 + 2 * lsb_mv)
let d2 = abs(s2 - step_mv / 2 + lsb_mv)
let d3 = abs(s3 - step_mv / 2)
let d4 = abs(s4 - step_mv / 2 - lsb_mv)
let d5 = abs(s5 - step_mv / 2 - 2 * lsb_mv)
let d6 = abs(s6 - step_mv / 2 - 3 * lsb_mv)
* ngspice takes > in a let line for output redirection, so gt is used
let worst = d0 gt d1 ? d0 : d1
let worst = worst gt d2 ? worst : d2
let worst = worst gt d3 ? worst : d3
let worst = worst gt d4 ? worst : d4
let worst = worst gt d5 ? worst : d5
let worst = worst gt d6 ? worst : d6
if missing eq 0
  let thr0_lsb = (s0 - step_mv / 2) / lsb_mv
  let thr1_lsb = (s1 - step_mv / 2) / lsb_mv
  let thr2_lsb = (s2 - step_mv / 2) / lsb_mv
  let thr3_lsb = (s3 - step_mv / 2) / lsb_mv
  let thr4_lsb = (s4 - step_mv / 2) / lsb_mv
  let thr5_lsb = (s5 - step_mv / 2) / lsb_mv
  let thr6_lsb = (s6 - step_mv / 2) / lsb_mv
  echo "thr0_lsb = $&thr0_lsb"
  echo "thr1_lsb = $&thr1_lsb"
  echo "thr2_lsb = $&thr2_lsb"
  echo "thr3_lsb = $&thr3_lsb"
  echo "thr4_lsb = $&thr4_lsb"
  echo "thr5_lsb = $&thr5_lsb"
  echo "thr6_lsb = $&thr6_lsb"
  let thr_err_lsb = worst / lsb_mv
  echo "thr_err_lsb = $&thr_err_lsb"
end

* decision delay at 0.25 LSB overdrive, rising clock edge to q3
meas tran tfall trig v(clk) val=vhalf rise=1 td=$&td1 targ v(q3) val=vhalf fall=1 td=$&td1
meas tran trise trig v(clk) val=vhalf rise=1 td=$&td2 targ v(q3) val=vhalf rise=1 td=$&td2
let t_decide_ns = (tfall gt trise ? tfall : trise) * 1e9
echo "t_decide_ns = $&t_decide_ns"

* power from supplies, references, bias and the clock source with its 50 ohm
let pclk = -v(sclk) * vclk#branch
let psup = -(v(vdd) * vvdd#branch + v(vddd) * vvddd#branch + 0.85 * vrefp#branch + 0.35 * vrefn#branch)
meas tran psupavg avg psup from=$&tr0 to=$&tr1
meas tran pclkavg avg pclk from=$&tr0 to=$&tr1
let power_mw = (psupavg + pclkavg) * 1000
echo "power_mw = $&power_mw"
.endc
.end
