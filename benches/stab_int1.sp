opamp1 loop gain in integrator 1, differential and common-mode, trim codes 0 and 7
.include $ROOT/spice/integrator1.spice

* integrator 1 opened between the virtual grounds and the opamp inputs
.subckt int1_open src vgp vgn ap an outp outn code vcm ib vdd vss
xnetwork src src vgp vgn outp outn code code code vss integrator1_network
xamp ap an outp outn vcm ib vdd vss opamp1

* dac output, 415 fF per side measured by .ac at 10 MHz (tt)
cdp vgp vss 415f
cdn vgn vss 415f

* next stage: R2 into a held virtual ground, summer c1 path
xs1 outp s1 vss rsil w=1u l=144.4u m=1 b=0
xs2 s1 s2 vss rsil w=1u l=144.4u m=1 b=0
xs3 s2 vg2 vss rsil w=1u l=144.4u m=1 b=0
xs4 outn s4 vss rsil w=1u l=144.4u m=1 b=0
xs5 s4 s5 vss rsil w=1u l=144.4u m=1 b=0
xs6 s5 vg2 vss rsil w=1u l=144.4u m=1 b=0
vg2 vg2 vss 0.6
xc1 outp c1 vss rppd w=1u l=3.246u m=1 b=0
xc2 c1 c2 vss rppd w=1u l=3.246u m=1 b=0
xc3 c2 c3 vss rppd w=1u l=3.246u m=1 b=0
xc4 c3 sump vss rppd w=1u l=3.246u m=1 b=0
xc5 outn c5 vss rppd w=1u l=3.246u m=1 b=0
xc6 c5 c6 vss rppd w=1u l=3.246u m=1 b=0
xc7 c6 c7 vss rppd w=1u l=3.246u m=1 b=0
xc8 c7 sumn vss rppd w=1u l=3.246u m=1 b=0
csp sump vss 150f
csn sumn vss 150f
rsp sump vs 2.46k
rsn sumn vs 2.46k
vs vs vss 0.6
.ends int1_open

vdd vdd 0 {vdd}
vsrc src 0 0.6
vlo lo 0 0
vhi hi 0 {vddd}
vcm vcmx 0 0.6
rcm vcmx vcm 1k

* own 10 uA bias for every copy
.subckt bias_copy ib vdd
iib vdd ib 10u
.ends bias_copy

* one copy for each injection and code

* differential voltage injection
xv0 src yp0 yn0 xp0 xn0 op0 on0 lo vcm ibv0 vdd 0 int1_open
xbv0 ibv0 vdd bias_copy
vv0p xp0 yp0 dc 0 ac 0.5
vv0n xn0 yn0 dc 0 ac -0.5
xv7 src yp7 yn7 xp7 xn7 op7 on7 hi vcm ibv7 vdd 0 int1_open
xbv7 ibv7 vdd bias_copy
vv7p xp7 yp7 dc 0 ac 0.5
vv7n xn7 yn7 dc 0 ac -0.5

* differential current injection
xi0 src ayp0 ayn0 axp0 axn0 aop0 aon0 lo vcm ibi0 vdd 0 int1_open
xbi0 ibi0 vdd bias_copy
vi0p axp0 ayp0 0
vi0n axn0 ayn0 0
ii0p 0 axp0 dc 0 ac 0.5
ii0n 0 axn0 dc 0 ac -0.5
xi7 src ayp7 ayn7 axp7 axn7 aop7 aon7 hi vcm ibi7 vdd 0 int1_open
xbi7 ibi7 vdd bias_copy
vi7p axp7 ayp7 0
vi7n axn7 ayn7 0
ii7p 0 axp7 dc 0 ac 0.5
ii7n 0 axn7 dc 0 ac -0.5

* common-mode loop, driven at the reference input of the cm error pair
* The opamp inputs are held at 0.6 V. This keeps the input pair's tail out of the common-mode loop,
* whose gain is then the return ratio of the error pair alone.
vhold hold 0 0.6
xc0 src bp0 bn0 hold hold bop0 bon0 lo cm0 ibc0 vdd 0 int1_open
xbc0 ibc0 vdd bias_copy
vc0 cm0x 0 dc 0.6 ac 1
rc0 cm0x cm0 1k
xc7 src bp7 bn7 hold hold bop7 bon7 hi cm7 ibc7 vdd 0 int1_open
xbc7 ibc7 vdd bias_copy
vc7 cm7x 0 dc 0.6 ac 1
rc7 cm7x cm7 1k

.options rshunt=1e12
.control
ac dec 100 1e6 1e10

* differential loop, double injection
foreach code 0 7
  let tv = -(v(yp$code) - v(yn$code))/(v(xp$code) - v(xn$code))
  let iv = i(vi{$code}p) - i(vi{$code}n)
  let ti = iv/(1 - iv)
  let tdm$code = (tv*ti - 1)/(tv + ti + 2)
  * the error pair sees cm - vcm, so the reference acts as a series source at its input
  let tcm$code = -v(xc{$code}.xamp.cm)/(v(xc{$code}.xamp.cm) - v(cm$code))
end
let mdm0 = mag(tdm0)
let mdm7 = mag(tdm7)
let mcm0 = mag(tcm0)
let mcm7 = mag(tcm7)
let pdm0 = 180 - abs(180/pi*ph(tdm0))
let pdm7 = 180 - abs(180/pi*ph(tdm7))
let pcm0 = 180 - abs(180/pi*ph(tcm0))
let pcm7 = 180 - abs(180/pi*ph(tcm7))
meas ac ugf_dm0 when mdm0=1 fall=last
meas ac ugf_dm7 when mdm7=1 fall=last
meas ac ugf_cm0 when mcm0=1 fall=last
meas ac ugf_cm7 when mcm7=1 fall=last
meas ac pm_dm0 find pdm0 at=ugf_dm0
meas ac pm_dm7 find pdm7 at=ugf_dm7
meas ac pm_cm0 find pcm0 at=ugf_cm0
meas ac pm_cm7 find pcm7 at=ugf_cm7
let pm_diff = pm_dm0
if pm_dm7 < pm_diff
  let pm_diff = pm_dm7
end
let pm_cm = pm_cm0
if pm_cm7 < pm_cm
  let pm_cm = pm_cm7
end
let ugf_diff = 1e-6*ugf_dm0
if 1e-6*ugf_dm7 < ugf_diff
  let ugf_diff = 1e-6*ugf_dm7
end
let ugf_cm = 1e-6*ugf_cm0
if 1e-6*ugf_cm7 < ugf_cm
  let ugf_cm = 1e-6*ugf_cm7
end
echo "pm_diff_deg = $&pm_diff"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_diff_mhz = $&ugf_diff"
echo "ugf_cm_mhz = $&ugf_cm"
.endc
.end
