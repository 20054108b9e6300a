dac bias loops: replica, master and sink gate line, each with its loop gain
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 1
rrefn refn_s refn 1
iibias vdd ibias 10u

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd 0 bias
rbo1 ibo1 0 20k
rbo2 ibo2 0 20k
rbq ibq 0 20k

* the dac as in spice/dac.spice, with both loops opened at the amplifier inputs
xdacbias refp refn rep sense mir msense md ng pg ibd vdd 0 dac_bias
xarray pg ng md u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vdd 0 dac_array
xswitch d0 d1 d2 d3 d4 d5 d6 u0 u1 u2 u3 u4 u5 u6 ioutp ioutn vddd 0 dac_switch
cop ioutp 0 60f
con ioutn 0 60f

* mid code, virtual grounds at 0.6 V
vd0 d0 0 {vddd}
vd1 d1 0 {vddd}
vd2 d2 0 {vddd}
vd3 d3 0 {vddd}
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vvg vg 0 0.6
rop vg ioutp 10
ron vg ioutn 10

* injection: series voltage and shunt current at each amplifier input
.param v1=0 i1=0 v2=0 i2=0 i3=0 gsd=0 gbsd=0 gpm=0
vinj1 sense rep dc 0 ac {v1}
iinj1 0 sense dc 0 ac {i1}
vinj2 msense mir dc 0 ac {v2}
iinj2 0 msense dc 0 ac {i2}

* sink gate line ns: every transconductance that drives it (the diode MSD and the mirror output MPM)
* is replaced by a test current; their gate and source voltages are copied through 1 s couplings so
* that the dc point stays put
ens ens 0 xarray.ns 0 1
cns ens dns 1u
rns dns 0 1meg
essd essd 0 xarray.ssd 0 1
cssd essd dssd 1u
rssd dssd 0 1meg
epd epd 0 xarray.pd 0 1
cpd epd dpd 1u
rpd dpd 0 1meg
bsd xarray.ssd xarray.ns i = gsd * (v(dns) - v(dssd)) - gbsd * v(dssd)
bpm xarray.ns 0 i = -gpm * v(dpd)
iinj3 0 xarray.ns dc 0 ac {i3}

.control
* replica loop
alterparam v1 = 1
reset
ac dec 40 1k 1g
alterparam v1 = 0
alterparam i1 = 1
reset
ac dec 40 1k 1g

* master loop
alterparam i1 = 0
alterparam v2 = 1
reset
ac dec 40 1k 1g
alterparam v2 = 0
alterparam i2 = 1
reset
ac dec 40 1k 1g

* sink gate line
alterparam i2 = 0
op
let gsd = 0
let gbsd = 0
let gpm = 0
* fingers of MSD and MPM
set gsdv = "$&gsd"
set gbsdv = "$&gbsd"
set gpmv = "$&gpm"
alterparam gsd = $gsdv
alterparam gbsd = $gbsdv
alterparam gpm = $gpmv
alterparam i3 = 1
reset
ac dec 40 1k 1g

setplot ac2
let tv = -ac1.v(rep) / ac1.v(sense)
let ti = i(vinj1) / (1 - i(vinj1))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf1 when tdb=0 fall=1
meas ac ph1 find tph at=ugf1
let gain1 = tdb[0]

setplot ac4
let tv = -ac3.v(mir) / ac3.v(msense)
let ti = i(vinj2) / (1 - i(vinj2))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf2 when tdb=0 fall=1
meas ac ph2 find tph at=ugf2
let gain2 = tdb[0]

setplot ac5
let y = -($gsdv * (v(xarray.ns) - v(xarray.ssd)) - $gbsdv * v(xarray.ssd)) - $gpmv * v(xarray.pd)
let t = -y
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf3 when tdb=0 fall=last
meas ac ph3 find tph at=ugf3
let gain3 = tdb[0]

let pm1 = 180 + ac2.ph1
let pm2 = 180 + ac4.ph2
let pm3 = 180 - abs(ph3)
let f1 = ac2.ugf1 / 1e6
let f2 = ac4.ugf2 / 1e6
let f3 = ugf3 / 1e6
let g1 = ac2.gain1
let g2 = ac4.gain2
echo "replica loop: $&g1 dB at 1 kHz, crossover $&f1 MHz, margin $&pm1 deg"
echo "master loop: $&g2 dB at 1 kHz, crossover $&f2 MHz, margin $&pm2 deg"
echo "sink gate line: $&gain3 dB at 1 kHz, crossover $&f3 MHz, margin $&pm3 deg"
let pm_replica_deg = pm1
let pm_master_deg = pm2
let pm_sink_deg = pm3
echo "pm_replica_deg = $&pm_replica_deg"
echo "pm_master_deg = $&pm_master_deg"
echo "pm_sink_deg = $&pm_sink_deg"
let pm_deg = min(pm1, min(pm2, pm3))
echo "pm_deg = $&pm_deg"
.endc
.end
