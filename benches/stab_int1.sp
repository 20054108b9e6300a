opamp1 loop gain in integrator 1, differential and common mode, trim codes 0 and 7
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice
.include $ROOT/benches/frontend.inc

.param offset = {0.5/7} code = 0 vinj = 0 iinj = 0 itest = 0 ga = 0 gb = 0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vdiff diff 0 {offset}
vcmin cmin 0 0.6
vt0 t0 0 {code % 2 >= 1 ? vddd : 0}
vt1 t1 0 {code % 4 >= 2 ? vddd : 0}
vt2 t2 0 {code >= 4 ? vddd : 0}
xsrc inp inn diff cmin frontend_source
xfe inp inn ap an gp gn x1p x1n g2p g2n g2p g2n x2p x2n t0 t1 t2 vdd vdd vdd vddd 0 frontend

* differential: voltage, then current injection between the virtual grounds and the opamp inputs
vinjp ap gp dc 0 ac {vinj/2}
vinjn an gn dc 0 ac {-vinj/2}
iinjp 0 ap dc 0 ac {iinj/2}
iinjn 0 an dc 0 ac {-iinj/2}

* common mode: the output devices' transconductance is replaced by a test current into both
* outputs; the copies of their gate voltages are ac-coupled so the dc point stays put
eca ea 0 xfe.xamp1.gp 0 1
cca ea da 1u
rca da 0 1meg
ecb eb 0 xfe.xamp1.gn 0 1
ccb eb db 1u
rcb db 0 1meg
bca x1p 0 i = -ga * v(da)
bcb x1n 0 i = -gb * v(db)
itestp x1p 0 dc 0 ac {itest} pulse(0 {itest * 1n} 5n 0.1n 0.1n 1n)
itestn x1n 0 dc 0 ac {itest} pulse(0 {itest * 1n} 5n 0.1n 0.1n 1n)

.control
set wr_singlescale
set wr_vecnames

* input offset that holds both integrators near zero
dc vdiff 0.0694 0.0794 100u
let x2d = v(x2p) - v(x2n)
meas dc input_offset_v when x2d=0 cross=1
set found = "$&input_offset_v"
alterparam offset = $found

foreach c 0 7
  alterparam code = $c
  alterparam vinj = 1
  reset
  ac dec 100 1e4 1e10
  let tv = -(v(gp) - v(gn)) / (v(ap) - v(an))
  set tvplot = $curplot
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 100 1e4 1e10
  let iv = i(vinjp) - i(vinjn)
  let ti = iv / (1 - iv)
  let td = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  let dm{$c}_re = real(td)
  let dm{$c}_im = imag(td)
  wrdata dm{$c}.dat dm{$c}_re dm{$c}_im
  alterparam iinj = 0

  * output devices' transconductance at this point
  op
  let x1d = 1000 * (v(x1p) - v(x1n))
  let x2d = 1000 * (v(x2p) - v(x2n))
  echo "code $c: input offset $found V leaves x1 at $&x1d mV and x2 at $&x2d mV"
  let g = @n.xfe.xamp1.xm12.nsg13_lv_nmos[gm]
  set gav = "$&g"
  let g = @n.xfe.xamp1.xm13.nsg13_lv_nmos[gm]
  set gbv = "$&g"
  alterparam ga = $gav
  alterparam gb = $gbv
  alterparam itest = 1
  reset
  ac dec 100 1e4 1e10
  let tc = -0.5 * ($gav * v(xfe.xamp1.gp) + $gbv * v(xfe.xamp1.gn))
  let cm{$c}_re = real(tc)
  let cm{$c}_im = imag(tc)
  wrdata cm{$c}.dat cm{$c}_re cm{$c}_im

  * the opened network alone, kicked at 5 ns: a right-half-plane pole shows as growth
  tran 0.2n 1u
  let open{$c} = v(xfe.xamp1.gp) + v(xfe.xamp1.gn)
  wrdata open{$c}.dat open{$c}
  alterparam ga = 0
  alterparam gb = 0
  alterparam itest = 0
end
.endc
.end
