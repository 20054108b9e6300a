* integrators 1 and 2 as they sit in the modulator, with the DAC at mid code 0001111 and the
* summer as the next stage. Each opamp's input and output pins are ports of their own (a, o) beside the
* nodes of its network (g, x), so that a bench can open either loop at either end, and each opamp has a
* supply pin of its own (vdd1, vdd2) so that a bench can measure its current.
.subckt frontend inp inn a1p a1n g1p g1n o1p o1n x1p x1n a2p a2n g2p g2n o2p o2n x2p x2n
+ trim0 trim1 trim2 vdd vdd1 vdd2 vddd vss params: ramp=0 hold=1

* references and bias current, one set for every copy; ramp=1 brings them up from zero over 1 us
vrefp refps vss dc 0.85 pwl(0 {0.85 * (1 - ramp)} 1u 0.85)
vrefn refns vss dc 0.35 pwl(0 {0.35 * (1 - ramp)} 1u 0.35)
rrefp refps refp 1
rrefn refns refn 1
iibias vdd ibias dc 10u pwl(0 {10u * (1 - ramp)} 1u 10u)
xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd vss bias
xqload ibq ibq vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

* integrator 1 and the DAC
xnet1 inp inn g1p g1n x1p x1n trim0 trim1 trim2 vss integrator1_network
xsense1 x1p x1n cm1 vss cm_sense
xamp1 a1p a1n o1p o1n cm1 vcm ibo1 vdd1 vss opamp1
xdac dhi dhi dhi dhi dlo dlo dlo g1p g1n refp refn ibd vdd vddd vss dac
rdhi vddd dhi 50
rdlo vss dlo 50

* integrator 2, feed-in crossed (b2 = -0.1)
xnet2 x1p x1n inn inp g2p g2n x2p x2n trim0 trim1 trim2 vss integrator2_network
xsense2 x2p x2n cm2 vss cm_sense
xamp2 a2p a2n o2p o2n cm2 vcm ibo2 vdd2 vss opamp2

* summer at mid code, preamplifier input estimated
xsum inp inn x1p x1n x2p x2n refp refp refp refp refn refn refn refn refn refn refn refp refp refp
+ sp sn vss summer
csp sp vss 150f
csn sn vss 150f

* wire estimates as in the modulator
cwg1p g1p vss 30f
cwg1n g1n vss 30f
cwx1p x1p vss 25f
cwx1n x1n vss 25f
cwx2p x2p vss 20f
cwx2n x2n vss 20f

* The modulator's own loop holds the integrators at dc. Resistors across the banks stand in for it:
* at hold=1, 400 kOhm moves integrator 1's pole to about 200 kHz and passes 1 % of its output common
* mode to the virtual ground, and integrator 2 needs 40 kOhm to stay linear with the feed-in's dc.
* A larger hold divides both.
rdc1p x1n g1p {400k / hold}
rdc1n x1p g1n {400k / hold}
rdc2p x2n g2p {40k / hold}
rdc2n x2p g2n {40k / hold}
.ends frontend

* Input source: node cm sets the common mode, node diff the differential dc that meets the DAC's
* one unit of imbalance. Its 10 Ohm is an on-chip driver's: at 50 Ohm the summer's b3 arm and the
* source close a positive dc loop around both integrators that only the modulator's loop holds.
.subckt frontend_source inp inn diff cm
binp sinp 0 v = v(cm) + v(diff) / 2
binn sinn 0 v = v(cm) - v(diff) / 2
rinp sinp inp 10
rinn sinn inn 10
.ends frontend_source
