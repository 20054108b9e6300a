.param amp=0.35397
.param period=7.8125n

xdut inp inn refp refn ibias clk trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 vdd vddd 0 sokmod

* supplies, reference and bias
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 0.2
vrefp refp_s 0 0.85
rrefp refp_s refp 0.5
vrefn refn_s 0 0.35
rrefn refn_s refn 0.5
iibias 0 ibias 10u

* clock, 50 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vddd} 0 50p 50p {period/2-50p} {period})
rclk clk_s clk 50

* input tone, -3 dBFS differential through 50 ohm per side
vinp inp_s 0 sin(0.6 {amp/2} {fin})
rinp inp_s inp 50
vinn inn_s 0 sin(0.6 {-amp/2} {fin})
rinn inn_s inn 50

* logic input at each dout pin
cl0 dout0 0 10f
cl1 dout1 0 10f
cl2 dout2 0 10f
cl3 dout3 0 10f
cl4 dout4 0 10f
cl5 dout5 0 10f
cl6 dout6 0 10f

.save v(inp) v(inn) v(clk) v(vdd) v(vddd) v(refp) v(refn) v(ibias)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ i(vvdd) i(vvddd) i(vrefp) i(vrefn)
.options method=gear reltol=1e-3 klu rshunt=1e12

.control
tran 100p 2.255u
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let v_vdd = v(vdd)
let i_vdd = -i(vvdd)
let v_vddd = v(vddd)
let i_vddd = -i(vvddd)
let v_refp = v(refp)
let i_refp = -i(vrefp)
let v_refn = v(refn)
let i_refn = -i(vrefn)
let v_ibias = v(ibias)
let i_ibias = 0 * v(ibias) + 10u
set wr_singlescale
set wr_vecnames
wrdata loop.dat inp inn vddd dout0 dout1 dout2 dout3 dout4 dout5 dout6 x1p x1n x2p x2n v_vdd i_vdd v_vddd i_vddd v_refp i_refp v_refn i_refn v_ibias i_ibias
.endc
