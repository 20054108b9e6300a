opamp open-loop gain, unity-gain frequency and power, each opamp into its integrator load

vs1 vdd1 0 {vdd}
vs2 vdd2 0 {vdd}
vbias vbias 0 {vdd}
vcm vcm 0 0.6
vmid mid 0 0.6
vsig sig 0 dc 0 ac 1

* opamp1 into R2, the summer c1 path and its feedback bank
iib1 vbias ib1 10u
x1 i1p i1n o1p o1n cm1 vcm ib1 vdd1 0 opamp1
xc1 o1p o1n cm1 0 cm_sense
xa1 o1p a1 0 rsil w=1u l=144.4u m=1 b=0
xa2 a1 a2 0 rsil w=1u l=144.4u m=1 b=0
xa3 a2 mid 0 rsil w=1u l=144.4u m=1 b=0
xa4 o1n a4 0 rsil w=1u l=144.4u m=1 b=0
xa5 a4 a5 0 rsil w=1u l=144.4u m=1 b=0
xa6 a5 mid 0 rsil w=1u l=144.4u m=1 b=0
xb1 o1p s1p 0 rppd w=1u l=13.72u m=1 b=0
xb2 o1n s1n 0 rppd w=1u l=13.72u m=1 b=0
cs1p s1p 0 150f
cs1n s1n 0 150f
rs1p s1p mid 2.46k
rs1n s1n mid 2.46k
xk1p o1p g1p mid mid mid 0 cap_trim
xk1n o1n g1n mid mid mid 0 cap_trim
rg1p g1p mid 4k
rg1n g1n mid 4k
cg1p g1p 0 400f
cg1n g1n 0 400f

* opamp2 into the summer c2 path and its feedback bank
iib2 vbias ib2 10u
x2 i2p i2n o2p o2n cm2 vcm ib2 vdd2 0 opamp2
xc2 o2p o2n cm2 0 cm_sense
xb3 o2p s2p 0 rppd w=1u l=28.75u m=1 b=0
xb4 o2n s2n 0 rppd w=1u l=28.75u m=1 b=0
cs2p s2p 0 150f
cs2n s2n 0 150f
rs2p s2p mid 1.83k
rs2n s2n mid 1.83k
xk2p o2p g2p mid mid mid 0 cap_trim
xk2n o2n g2n mid mid mid 0 cap_trim
rg2p g2p mid 2.7k
rg2n g2n mid 2.7k
cg2p g2p 0 300f
cg2n g2n 0 300f

* inputs: the signal plus the differential output fed back at dc only
b1d d1 0 v = 0.5*(v(o1n) - v(o1p))
rf1 d1 f1 1e9
cf1 f1 0 1
b1p j1p 0 v = 0.6 + v(f1) + 0.5*v(sig)
b1n j1n 0 v = 0.6 - v(f1) - 0.5*v(sig)
rj1p j1p i1p 50
rj1n j1n i1n 50
b2d d2 0 v = 0.5*(v(o2n) - v(o2p))
rf2 d2 f2 1e9
cf2 f2 0 1
b2p j2p 0 v = 0.6 + v(f2) + 0.5*v(sig)
b2n j2n 0 v = 0.6 - v(f2) - 0.5*v(sig)
rj2p j2p i2p 50
rj2n j2n i2n 50

.control
op
let p1 = -1e3*v(vdd1)*i(vs1)
let p2 = -1e3*v(vdd2)*i(vs2)
let cm1 = 0.5*(v(o1p) + v(o1n))
let cm2 = 0.5*(v(o2p) + v(o2n))
echo "power_mw_op1 = $&p1"
echo "power_mw_op2 = $&p2"
echo "out_cm_op1 = $&cm1"
echo "out_cm_op2 = $&cm2"
ac dec 50 1e3 1e10
let g1 = db(v(o1p) - v(o1n))
let g2 = db(v(o2p) - v(o2n))
meas ac a0_db_op1 find g1 at=1e4
meas ac a0_db_op2 find g2 at=1e4
meas ac gbw1 when g1=0 fall=last
meas ac gbw2 when g2=0 fall=last
let gbw_mhz_op1 = 1e-6*gbw1
let gbw_mhz_op2 = 1e-6*gbw2
echo "gbw_mhz_op1 = $&gbw_mhz_op1"
echo "gbw_mhz_op2 = $&gbw_mhz_op2"
.endc
.end
