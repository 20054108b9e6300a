dac transient, thermometer codes at 128 MHz into 0.6 V
.include $ROOT/spice/dac.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 1
rrefn refn_s refn 1
iib vdd ib 10u

xdac d0 d1 d2 d3 d4 d5 d6 ioutp ioutn refp refn ib vdd vddd 0 dac

* virtual grounds through 10 ohm
vvp vp 0 0.6
vvn vn 0 0.6
rp ioutp vp 10
rn ioutn vn 10

* input resistor geometry, for the full-scale target
vra ra 0 0.65
vrb rb 0 0.55
xrin ra rb 0 rsil w=2e-6 l=1153e-6 m=1 b=0

* one code a clock from 10 ns: 0 1 2 3 4 5 6 7 0 7 0
vd0 d0s 0 pwl(0.0000n 0 17.8125n 0 17.8625n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd0 d0s d0 50
vd1 d1s 0 pwl(0.0000n 0 25.6250n 0 25.6750n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd1 d1s d1 50
vd2 d2s 0 pwl(0.0000n 0 33.4375n 0 33.4875n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd2 d2s d2 50
vd3 d3s 0 pwl(0.0000n 0 41.2500n 0 41.3000n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd3 d3s d3 50
vd4 d4s 0 pwl(0.0000n 0 49.0625n 0 49.1125n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd4 d4s d4 50
vd5 d5s 0 pwl(0.0000n 0 56.8750n 0 56.9250n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd5 d5s d5 50
vd6 d6s 0 pwl(0.0000n 0 64.6875n 0 64.7375n {vddd} 72.5000n {vddd} 72.5500n 0 80.3125n 0 80.3625n {vddd} 88.1250n {vddd} 88.1750n 0)
rd6 d6s d6 50

.option method=gear reltol=1e-4
.tran 5p 95.9375n

.control
run
let idiff = i(vvn) - i(vvp)

* code values near the end of each clock
meas tran c0 avg idiff from=14.6875n to=17.4219n
meas tran c1 avg idiff from=22.5000n to=25.2344n
meas tran c2 avg idiff from=30.3125n to=33.0469n
meas tran c3 avg idiff from=38.1250n to=40.8594n
meas tran c4 avg idiff from=45.9375n to=48.6719n
meas tran c5 avg idiff from=53.7500n to=56.4844n
meas tran c6 avg idiff from=61.5625n to=64.2969n
meas tran c7 avg idiff from=69.3750n to=72.1094n
meas tran c8 avg idiff from=77.1875n to=79.9219n
meas tran c9 avg idiff from=85.0000n to=87.7344n
meas tran c10 avg idiff from=92.8125n to=95.5469n

* steps of the rising codes
let step1_ua = 1e6 * (c1 - c0)
let step2_ua = 1e6 * (c2 - c1)
let step3_ua = 1e6 * (c3 - c2)
let step4_ua = 1e6 * (c4 - c3)
let step5_ua = 1e6 * (c5 - c4)
let step6_ua = 1e6 * (c6 - c5)
let step7_ua = 1e6 * (c7 - c6)
let fs_ua = 1e6 * (c7 - c0) / 2
let rin = mean(0.1 / i(vrb))
let fs_err_pct = 100 * (fs_ua / (1e6 * mean(v(refp) - v(refn)) / rin) - 1)

* settling to 1 % of the full-scale step, from the middle of the data edge
let tol = 0.01 * abs(c7 - c8)
let fall = abs(idiff - c8)
let rise = abs(idiff - c9)
meas tran tfall when fall=tol cross=last from=72.5250n to=79.9469n
meas tran trise when rise=tol cross=last from=80.3375n to=87.7594n
let settle_ns = 1e9 * max(tfall - 72.5250e-9, trise - 80.3375e-9)

* delay from the middle of the data edge to half the step
let half = 0.5 * (c7 + c8)
meas tran tdfall when idiff=half fall=1 from=72.5250n to=79.9469n
meas tran tdrise when idiff=half rise=1 from=80.3375n to=87.7594n
let delay_fall_ps = 1e12 * (tdfall - 72.5250e-9)
let delay_rise_ps = 1e12 * (tdrise - 80.3375e-9)

* every supply, reference and bias source
let p = -(v(vdd) * i(vdd) + v(vddd) * i(vddd) + v(refp_s) * i(vrefp) + v(refn_s) * i(vrefn))
meas tran pavg avg p from=10.0000n to=95.9375n
let power_mw = 1e3 * pavg

echo "step1_ua = $&step1_ua"
echo "step2_ua = $&step2_ua"
echo "step3_ua = $&step3_ua"
echo "step4_ua = $&step4_ua"
echo "step5_ua = $&step5_ua"
echo "step6_ua = $&step6_ua"
echo "step7_ua = $&step7_ua"
echo "fs_ua = $&fs_ua"
echo "fs_err_pct = $&fs_err_pct"
echo "settle_ns = $&settle_ns"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "power_mw = $&power_mw"
.endc
.end
