opamp2 loop gain in integrator 2, differential and common mode, trim codes 0 and 7
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice
.include $ROOT/benches/frontend.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vdiff diff 0 {0.5/7}
vcmin cmin 0 0.6
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
xsrc inp inn diff cmin frontend_source
xfe inp inn g1p g1n g1p g1n x1p x1n x1p x1n ap an gp gn op on xp xn t0 t1 t2 vdd vdd vdd vddd 0 frontend

* differential: voltage, then current injection between the virtual grounds and the opamp inputs
vinjp ap gp dc 0 ac 0
vinjn an gn dc 0 ac 0
iinjp 0 ap dc 0 ac 0
iinjn 0 an dc 0 ac 0

* common mode, between the opamp's output pins (o) and all that they drive (x): feedback banks, sense
* and next stage. With v(cut) = 1 the series sources take out the ac part of the pins' common mode,
* so the network follows the test source alone while the pins still deliver its current, and the
* differential loop stays closed. With v(cut) = 0 they are plain series injections.
vcut cut 0 0
bcm ocm 0 v = 0.5 * (v(op) + v(on))
ccm ocm dcm 1u
rcm dcm 0 1meg
vtest test 0 dc 0 ac 0 pulse(0 1m 5n 0.1n 0.1n 1n)
vsp xp sp 0
vsn xn sn 0
bcp sp op v = v(test) - v(cut) * v(dcm)
bcn sn on v = v(test) - v(cut) * v(dcm)
icp 0 xp dc 0 ac 0
icn 0 xn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* input offset that holds both integrators near zero, refined on a 5 uV grid because a crossing read
* off the 100 uV grid alone left integrator 2 saturated at slow_cold
dc vdiff 0.0694 0.0794 100u
let x2d = v(xp) - v(xn)
meas dc coarse_offset_v when x2d=0 cross=1
let lower = coarse_offset_v - 150u
let upper = coarse_offset_v + 150u
set lower = "$&lower"
set upper = "$&upper"
dc vdiff $lower $upper 5u
let x2d = v(xp) - v(xn)
meas dc input_offset_v when x2d=0 cross=1
set found = "$&input_offset_v"
alter vdiff dc = $found
op
let level = v(vddd)
set high = "$&level"

foreach c 0 7
  if $c = 7
    alter vt0 dc = $high
    alter vt1 dc = $high
    alter vt2 dc = $high
  end
  op
  let x1d = 1000 * (v(x1p) - v(x1n))
  let x2d = 1000 * (v(xp) - v(xn))
  echo "code $c: input offset $found V leaves x1 at $&x1d mV and x2 at $&x2d mV"
  wrdata op{$c}.dat x1d x2d

  * differential
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = -0.5
  ac dec 50 1e4 1e10
  let tv = -(v(gp) - v(gn)) / (v(ap) - v(an))
  set tvplot = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = -0.5
  ac dec 50 1e4 1e10
  let iv = i(vinjp) - i(vinjn)
  let ti = iv / (1 - iv)
  let td = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  let dm{$c}_re = real(td)
  let dm{$c}_im = imag(td)
  wrdata dm{$c}.dat dm{$c}_re dm{$c}_im
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * common mode through the cut
  alter vcut dc = 1
  alter @vtest[acmag] = 1
  ac dec 50 1e4 1e10
  let tc = -(v(op) + v(on)) / (v(xp) + v(xn))
  let cm{$c}_re = real(tc)
  let cm{$c}_im = imag(tc)
  wrdata cm{$c}.dat cm{$c}_re cm{$c}_im
  alter @vtest[acmag] = 0

  * the opened network alone, kicked at 5 ns: a right-half-plane pole shows as growth
  tran 0.2n 1u
  let open{$c} = v(op) + v(on)
  wrdata open{$c}.dat open{$c}
  alter vcut dc = 0

  * the same loop by voltage and current injection with pins and network joined
  alter @vtest[acmag] = 1
  ac dec 50 1e4 1e10
  let tv = -(v(op) + v(on)) / (v(xp) + v(xn))
  set tvplot = $curplot
  alter @vtest[acmag] = 0
  alter @icp[acmag] = 0.5
  alter @icn[acmag] = 0.5
  ac dec 50 1e4 1e10
  let iv = i(vsp) + i(vsn)
  let ti = iv / (1 - iv)
  let tj = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  let cj{$c}_re = real(tj)
  let cj{$c}_im = imag(tj)
  wrdata cj{$c}.dat cj{$c}_re cj{$c}_im
  alter @icp[acmag] = 0
  alter @icn[acmag] = 0
end
.endc
.end
