capacitor trim bank: capacitance and switch resistance at 10 MHz, every code

vvddd vddd 0 {vddd}
vdrv drv 0 dc 0.6 ac 1

* one bank for each code, vg held at 0.6 V
r0 drv o0 10
x0 o0 g0 t00 t01 t02 0 cap_trim
v0 g0 0 0.6
rt00 0 t00 1k
rt01 0 t01 1k
rt02 0 t02 1k
r1 drv o1 10
x1 o1 g1 t10 t11 t12 0 cap_trim
v1 g1 0 0.6
rt10 vddd t10 1k
rt11 0 t11 1k
rt12 0 t12 1k
r2 drv o2 10
x2 o2 g2 t20 t21 t22 0 cap_trim
v2 g2 0 0.6
rt20 0 t20 1k
rt21 vddd t21 1k
rt22 0 t22 1k
r3 drv o3 10
x3 o3 g3 t30 t31 t32 0 cap_trim
v3 g3 0 0.6
rt30 vddd t30 1k
rt31 vddd t31 1k
rt32 0 t32 1k
r4 drv o4 10
x4 o4 g4 t40 t41 t42 0 cap_trim
v4 g4 0 0.6
rt40 0 t40 1k
rt41 0 t41 1k
rt42 vddd t42 1k
r5 drv o5 10
x5 o5 g5 t50 t51 t52 0 cap_trim
v5 g5 0 0.6
rt50 vddd t50 1k
rt51 0 t51 1k
rt52 vddd t52 1k
r6 drv o6 10
x6 o6 g6 t60 t61 t62 0 cap_trim
v6 g6 0 0.6
rt60 0 t60 1k
rt61 vddd t61 1k
rt62 vddd t62 1k
r7 drv o7 10
x7 o7 g7 t70 t71 t72 0 cap_trim
v7 g7 0 0.6
rt70 vddd t70 1k
rt71 vddd t71 1k
rt72 vddd t72 1k

* plain reference, 2.6 pF at nominal, corner-scaled like the bank
rref drv oref 10
xref gref oref cap_cmim w=41.58u l=41.58u m=1
vref gref 0 0.6

.control
ac lin 1 10e6 10e6
let w = 2*pi*10e6
let cref = abs(imag(i(vref)/v(oref)))/w
let worst = 0

let c0 = abs(imag(i(v0)/v(o0)))/w
let err = 100*abs(c0/(0.6800*cref) - 1)
if err > worst
  let worst = err
end
let c1 = abs(imag(i(v1)/v(o1)))/w
let err = 100*abs(c1/(0.7843*cref) - 1)
if err > worst
  let worst = err
end
let c2 = abs(imag(i(v2)/v(o2)))/w
let err = 100*abs(c2/(0.8886*cref) - 1)
if err > worst
  let worst = err
end
let c3 = abs(imag(i(v3)/v(o3)))/w
let err = 100*abs(c3/(0.9929*cref) - 1)
if err > worst
  let worst = err
end
let c4 = abs(imag(i(v4)/v(o4)))/w
let err = 100*abs(c4/(1.0972*cref) - 1)
if err > worst
  let worst = err
end
let c5 = abs(imag(i(v5)/v(o5)))/w
let err = 100*abs(c5/(1.2015*cref) - 1)
if err > worst
  let worst = err
end
let c6 = abs(imag(i(v6)/v(o6)))/w
let err = 100*abs(c6/(1.3058*cref) - 1)
if err > worst
  let worst = err
end
let c7 = abs(imag(i(v7)/v(o7)))/w
let err = 100*abs(c7/(1.4101*cref) - 1)
if err > worst
  let worst = err
end

* msb branch alone: code 4 minus code 0
let yb = i(v4)/v(o4) - i(v0)/v(o0)
let ron = real(1/yb)

echo "c_err_pct = $&worst"
echo "ron_ohm = $&ron"
let cref_pf = 1e12*cref
let c0_pf = 1e12*c0
let c7_pf = 1e12*c7
echo "cref_pf = $&cref_pf"
echo "c0_pf = $&c0_pf"
echo "c7_pf = $&c7_pf"
.endc
.end
