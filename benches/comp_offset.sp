* comparator offsets: the ladder's taps and seven comparators under mismatch, offsets by bisection, in LSB at the summing node

* seven comparators, each driven as in the quantizer: its signal pair through the preamplifier's
* 660 ohm output resistance and its reference pair from its own tap; the bisection moves the signal
* pair's differential input dk around the tap and reads the latch two clocks later
.param period = 7.8125n
.param g = 2.544
.param lsb = 18.509m
.param d0 = 0
.param d1 = 0
.param d2 = 0
.param d3 = 0
.param d4 = 0
.param d5 = 0
.param d6 = 0

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp 0 0.85
vrefn refn 0 0.35
xlad refp refn r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n 0 ladder

* the stage tails' bias line, a copy of the preamplifier's 10 uA reference diode
iib vdd nb 10u
xnb nb nb 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1

* signal inputs at the nominal tap voltages plus dk, around the ladder's common mode
vs0p s0p 0 {0.6 + (-3 * g * lsb + d0) / 2}
vs0n s0n 0 {0.6 - (-3 * g * lsb + d0) / 2}
vs1p s1p 0 {0.6 + (-2 * g * lsb + d1) / 2}
vs1n s1n 0 {0.6 - (-2 * g * lsb + d1) / 2}
vs2p s2p 0 {0.6 + (-1 * g * lsb + d2) / 2}
vs2n s2n 0 {0.6 - (-1 * g * lsb + d2) / 2}
vs3p s3p 0 {0.6 + d3 / 2}
vs3n s3n 0 {0.6 - d3 / 2}
vs4p s4p 0 {0.6 + (g * lsb + d4) / 2}
vs4n s4n 0 {0.6 - (g * lsb + d4) / 2}
vs5p s5p 0 {0.6 + (2 * g * lsb + d5) / 2}
vs5n s5n 0 {0.6 - (2 * g * lsb + d5) / 2}
vs6p s6p 0 {0.6 + (3 * g * lsb + d6) / 2}
vs6n s6n 0 {0.6 - (3 * g * lsb + d6) / 2}
rs0p s0p i0p 660
rs0n s0n i0n 660
rs1p s1p i1p 660
rs1n s1n i1n 660
rs2p s2p i2p 660
rs2n s2n i2n 660
rs3p s3p i3p 660
rs3n s3n i3n 660
rs4p s4p i4p 660
rs4n s4n i4n 660
rs5p s5p i5p 660
rs5n s5n i5n 660
rs6p s6p i6p 660
rs6n s6n i6n 660

vclk sclk 0 pulse(0 {vddd} 2n 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50
xc0 i0p i0n r1p r1n clk q0 nb vdd vddd 0 comparator
xc1 i1p i1n r2p r2n clk q1 nb vdd vddd 0 comparator
xc2 i2p i2n r3p r3n clk q2 nb vdd vddd 0 comparator
xc3 i3p i3n r4p r4n clk q3 nb vdd vddd 0 comparator
xc4 i4p i4n r5p r5n clk q4 nb vdd vddd 0 comparator
xc5 i5p i5n r6p r6n clk q5 nb vdd vddd 0 comparator
xc6 i6p i6n r7p r7n clk q6 nb vdd vddd 0 comparator
cw0 i0p 0 40f
cw1 i0n 0 40f
cw2 i6p 0 40f
cw3 i6n 0 40f

.option method=gear reltol=1e-4

.control
* ladder taps against their nominal places, G LSB apart, at the stage input in volts
op
let t0 = v(r1p) - v(r1n) + 3 * 2.544 * 18.509e-3
let t1 = v(r2p) - v(r2n) + 2 * 2.544 * 18.509e-3
let t2 = v(r3p) - v(r3n) + 2.544 * 18.509e-3
let t3 = v(r4p) - v(r4n)
let t4 = v(r5p) - v(r5n) - 2.544 * 18.509e-3
let t5 = v(r6p) - v(r6n) - 2 * 2.544 * 18.509e-3
let t6 = v(r7p) - v(r7n) - 3 * 2.544 * 18.509e-3
set tap0 = "$&t0"
set tap1 = "$&t1"
set tap2 = "$&t2"
set tap3 = "$&t3"
set tap4 = "$&t4"
set tap5 = "$&t5"
set tap6 = "$&t6"

* bisection of every comparator at once over +-40 mV around its own tap, 10 halvings
set lo0 = -0.04
set hi0 = 0.04
set lo1 = -0.04
set hi1 = 0.04
set lo2 = -0.04
set hi2 = 0.04
set lo3 = -0.04
set hi3 = 0.04
set lo4 = -0.04
set hi4 = 0.04
set lo5 = -0.04
set hi5 = 0.04
set lo6 = -0.04
set hi6 = 0.04
repeat 10
  let mid = ($lo0 + $hi0) / 2
  set mid0 = "$&mid"
  alterparam d0 = $mid0
  let mid = ($lo1 + $hi1) / 2
  set mid1 = "$&mid"
  alterparam d1 = $mid1
  let mid = ($lo2 + $hi2) / 2
  set mid2 = "$&mid"
  alterparam d2 = $mid2
  let mid = ($lo3 + $hi3) / 2
  set mid3 = "$&mid"
  alterparam d3 = $mid3
  let mid = ($lo4 + $hi4) / 2
  set mid4 = "$&mid"
  alterparam d4 = $mid4
  let mid = ($lo5 + $hi5) / 2
  set mid5 = "$&mid"
  alterparam d5 = $mid5
  let mid = ($lo6 + $hi6) / 2
  set mid6 = "$&mid"
  alterparam d6 = $mid6
  reset
  tran 20p 20n 0 50p
  let half = 0.5 * v(vddd)[0]
  meas tran qv0 find v(q0) at=13n
  if qv0 gt half
    set hi0 = $mid0
  else
    set lo0 = $mid0
  end
  meas tran qv1 find v(q1) at=13n
  if qv1 gt half
    set hi1 = $mid1
  else
    set lo1 = $mid1
  end
  meas tran qv2 find v(q2) at=13n
  if qv2 gt half
    set hi2 = $mid2
  else
    set lo2 = $mid2
  end
  meas tran qv3 find v(q3) at=13n
  if qv3 gt half
    set hi3 = $mid3
  else
    set lo3 = $mid3
  end
  meas tran qv4 find v(q4) at=13n
  if qv4 gt half
    set hi4 = $mid4
  else
    set lo4 = $mid4
  end
  meas tran qv5 find v(q5) at=13n
  if qv5 gt half
    set hi5 = $mid5
  else
    set lo5 = $mid5
  end
  meas tran qv6 find v(q6) at=13n
  if qv6 gt half
    set hi6 = $mid6
  else
    set lo6 = $mid6
  end
end

* switch point of each comparator against its nominal tap, ladder error included,
* in LSB at the summing node through the preamplifier's gain
let off = ($lo0 + $hi0) / 2 / (2.544 * 18.509e-3)
echo "off0_lsb = $&off"
let off = ($lo1 + $hi1) / 2 / (2.544 * 18.509e-3)
echo "off1_lsb = $&off"
let off = ($lo2 + $hi2) / 2 / (2.544 * 18.509e-3)
echo "off2_lsb = $&off"
let off = ($lo3 + $hi3) / 2 / (2.544 * 18.509e-3)
echo "off3_lsb = $&off"
let off = ($lo4 + $hi4) / 2 / (2.544 * 18.509e-3)
echo "off4_lsb = $&off"
let off = ($lo5 + $hi5) / 2 / (2.544 * 18.509e-3)
echo "off5_lsb = $&off"
let off = ($lo6 + $hi6) / 2 / (2.544 * 18.509e-3)
echo "off6_lsb = $&off"
let tapk = $tap0 / (2.544 * 18.509e-3)
echo "tap0_err_lsb = $&tapk"
let tapk = $tap1 / (2.544 * 18.509e-3)
echo "tap1_err_lsb = $&tapk"
let tapk = $tap2 / (2.544 * 18.509e-3)
echo "tap2_err_lsb = $&tapk"
let tapk = $tap3 / (2.544 * 18.509e-3)
echo "tap3_err_lsb = $&tapk"
let tapk = $tap4 / (2.544 * 18.509e-3)
echo "tap4_err_lsb = $&tapk"
let tapk = $tap5 / (2.544 * 18.509e-3)
echo "tap5_err_lsb = $&tapk"
let tapk = $tap6 / (2.544 * 18.509e-3)
echo "tap6_err_lsb = $&tapk"
.endc
.end
