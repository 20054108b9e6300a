sokmod front-end noise: input resistors, opamp 1 in its integrator and the DAC at mid code, input referred
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/dac.spice

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd 0 bias
xint1 inp inn vg1p vg1n x1p x1n trim0 trim1 trim2 vcm ibo1 vdd 0 integrator1
xdac d0 d1 d2 d3 d4 d5 d6 vg1p vg1n refp refn ibd vdd vddd 0 dac

* the other bias outputs see their diodes
xload2 ibo2 0 diode_load
xloadq ibq 0 diode_load
.subckt diode_load a vss
xm a a vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

* next stage: R2 into integrator 2 and the summer's c1 arm, both near 0.6 V
* bench parts are noiseless, so only the front end is counted
vnext next 0 0.6
rloadp x1p next 1.64k noisy=0
rloadn x1n next 1.64k noisy=0

* dc path across C1 for the operating point only: 400 kohm puts the pole at 150 kHz
rdcp x1n vg1p 400k noisy=0
rdcn x1p vg1n 400k noisy=0

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp 0 0.85
vrefn refn 0 0.35
iibias 0 ibias 10u

* mid code 0001111 puts half a unit on each side, so the input carries the matching dc
vd_hi dhi 0 {vddd}
rd0 dhi d0 1k
rd1 dhi d1 1k
rd2 dhi d2 1k
rd3 dhi d3 1k
vd_lo d4 0 0
rd5 d4 d5 1
rd6 d4 d6 1
vtrim trim_s 0 0
rt0 trim_s trim0 1
rt1 trim_s trim1 1
vtrim2 trim2 0 {vddd}

vcm cm 0 {0.6 - 0.5/14}
vin inp cm dc {0.5/7} ac 1
vinn inn cm 0

.noise v(x1p,x1n) vin dec 50 1k 4.2meg 1
.control
run
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
