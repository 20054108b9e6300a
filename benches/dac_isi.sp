sokmod dac inter-symbol interference, charge of each clock against its codes
.include $ROOT/spice/dac.spice
.param period=7.8125n tr=50p
.func e(n) {n*period+0.4n}

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd 0 bias
rbo1 ibo1 0 20k
rbo2 ibo2 0 20k
rbq ibq 0 20k
xretime clk q0 q1 q2 q3 q4 q5 q6 d0 d1 d2 d3 d4 d5 d6
+ k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn vddd 0 retime
xdac d0 d1 d2 d3 d4 d5 d6 dacp dacn refp refn ibd vdd vddd 0 dac

* virtual grounds through 10 ohm, with ammeters
vmeterp dacp vgp 0
vmetern dacn vgn 0
rvgp vgp vg 10
rvgn vgn vg 10
vvg vg 0 0.6

* wire and logic input at each dout pin
cw0 d0 0 25f
cw1 d1 0 25f
cw2 d2 0 25f
cw3 d3 0 25f
cw4 d4 0 25f
cw5 d5 0 25f
cw6 d6 0 25f

* k0 arms into the summing node
rk0p0 k0p0 sum 70k
rk0p1 k0p1 sum 70k
rk0p2 k0p2 sum 70k
rk0p3 k0p3 sum 70k
rk0p4 k0p4 sum 70k
rk0p5 k0p5 sum 70k
rk0p6 k0p6 sum 70k
rk0n0 k0n0 sum 70k
rk0n1 k0n1 sum 70k
rk0n2 k0n2 sum 70k
rk0n3 k0n3 sum 70k
rk0n4 k0n4 sum 70k
rk0n5 k0n5 sum 70k
rk0n6 k0n6 sum 70k
vsum sum 0 0.6

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_s 0 0.85
rrefp refp_s refp 0.5
vrefn refn_s 0 0.35
rrefn refn_s refn 0.5
iibias 0 ibias 10u

vclk clk_s 0 pulse(0 {vddd} 0 50p 50p {period/2-50p} {period})
rclk clk_s clk 50

* latch outputs, one thermometer code a clock, 0.4 ns after each rising edge
* (written by python3 -m model.isi_post --sources, from its code list)
vq0 q0s 0 pwl(0 {vddd} {e(12)} {vddd} {e(12)+tr} 0 {e(13)} 0 {e(13)+tr} {vddd} {e(17)} {vddd}
+ {e(17)+tr} 0 {e(18)} 0 {e(18)+tr} {vddd} {e(22)} {vddd} {e(22)+tr} 0 {e(23)} 0 {e(23)+tr} {vddd}
+ {e(50)} {vddd} {e(50)+tr} 0 {e(52)} 0 {e(52)+tr} {vddd} {e(53)} {vddd} {e(53)+tr} 0 {e(54)} 0
+ {e(54)+tr} {vddd})
vq1 q1s 0 pwl(0 {vddd} {e(11)} {vddd} {e(11)+tr} 0 {e(13)} 0 {e(13)+tr} {vddd} {e(17)} {vddd}
+ {e(17)+tr} 0 {e(18)} 0 {e(18)+tr} {vddd} {e(20)} {vddd} {e(20)+tr} 0 {e(21)} 0 {e(21)+tr} {vddd}
+ {e(22)} {vddd} {e(22)+tr} 0 {e(23)} 0 {e(23)+tr} {vddd} {e(45)} {vddd} {e(45)+tr} 0 {e(46)} 0
+ {e(46)+tr} {vddd} {e(47)} {vddd} {e(47)+tr} 0 {e(48)} 0 {e(48)+tr} {vddd} {e(50)} {vddd} {e(50)+tr}
+ 0 {e(52)} 0 {e(52)+tr} {vddd} {e(53)} {vddd} {e(53)+tr} 0 {e(55)} 0 {e(55)+tr} {vddd} {e(67)} {vddd}
+ {e(67)+tr} 0)
vq2 q2s 0 pwl(0 {vddd} {e(11)} {vddd} {e(11)+tr} 0 {e(15)} 0 {e(15)+tr} {vddd} {e(17)} {vddd}
+ {e(17)+tr} 0 {e(18)} 0 {e(18)+tr} {vddd} {e(20)} {vddd} {e(20)+tr} 0 {e(21)} 0 {e(21)+tr} {vddd}
+ {e(22)} {vddd} {e(22)+tr} 0 {e(23)} 0 {e(23)+tr} {vddd} {e(25)} {vddd} {e(25)+tr} 0 {e(28)} 0
+ {e(28)+tr} {vddd} {e(29)} {vddd} {e(29)+tr} 0 {e(30)} 0 {e(30)+tr} {vddd} {e(42)} {vddd} {e(42)+tr}
+ 0 {e(43)} 0 {e(43)+tr} {vddd} {e(45)} {vddd} {e(45)+tr} 0 {e(46)} 0 {e(46)+tr} {vddd} {e(47)} {vddd}
+ {e(47)+tr} 0 {e(48)} 0 {e(48)+tr} {vddd} {e(50)} {vddd} {e(50)+tr} 0 {e(52)} 0 {e(52)+tr} {vddd}
+ {e(53)} {vddd} {e(53)+tr} 0 {e(55)} 0 {e(55)+tr} {vddd} {e(64)} {vddd} {e(64)+tr} 0 {e(65)} 0
+ {e(65)+tr} {vddd} {e(67)} {vddd} {e(67)+tr} 0)
vq3 q3s 0 pwl(0 0 {e(1)} 0 {e(1)+tr} {vddd} {e(3)} {vddd} {e(3)+tr} 0 {e(4)} 0 {e(4)+tr} {vddd}
+ {e(11)} {vddd} {e(11)+tr} 0 {e(15)} 0 {e(15)+tr} {vddd} {e(17)} {vddd} {e(17)+tr} 0 {e(19)} 0
+ {e(19)+tr} {vddd} {e(20)} {vddd} {e(20)+tr} 0 {e(21)} 0 {e(21)+tr} {vddd} {e(22)} {vddd} {e(22)+tr}
+ 0 {e(24)} 0 {e(24)+tr} {vddd} {e(25)} {vddd} {e(25)+tr} 0 {e(28)} 0 {e(28)+tr} {vddd} {e(29)} {vddd}
+ {e(29)+tr} 0 {e(30)} 0 {e(30)+tr} {vddd} {e(31)} {vddd} {e(31)+tr} 0 {e(33)} 0 {e(33)+tr} {vddd}
+ {e(42)} {vddd} {e(42)+tr} 0 {e(43)} 0 {e(43)+tr} {vddd} {e(44)} {vddd} {e(44)+tr} 0 {e(46)} 0
+ {e(46)+tr} {vddd} {e(47)} {vddd} {e(47)+tr} 0 {e(48)} 0 {e(48)+tr} {vddd} {e(50)} {vddd} {e(50)+tr}
+ 0 {e(55)} 0 {e(55)+tr} {vddd} {e(57)} {vddd} {e(57)+tr} 0 {e(58)} 0 {e(58)+tr} {vddd} {e(62)} {vddd}
+ {e(62)+tr} 0 {e(63)} 0 {e(63)+tr} {vddd} {e(64)} {vddd} {e(64)+tr} 0)
vq4 q4s 0 pwl(0 0 {e(4)} 0 {e(4)+tr} {vddd} {e(8)} {vddd} {e(8)+tr} 0 {e(9)} 0 {e(9)+tr} {vddd}
+ {e(11)} {vddd} {e(11)+tr} 0 {e(15)} 0 {e(15)+tr} {vddd} {e(17)} {vddd} {e(17)+tr} 0 {e(19)} 0
+ {e(19)+tr} {vddd} {e(20)} {vddd} {e(20)+tr} 0 {e(21)} 0 {e(21)+tr} {vddd} {e(22)} {vddd} {e(22)+tr}
+ 0 {e(24)} 0 {e(24)+tr} {vddd} {e(25)} {vddd} {e(25)+tr} 0 {e(28)} 0 {e(28)+tr} {vddd} {e(29)} {vddd}
+ {e(29)+tr} 0 {e(30)} 0 {e(30)+tr} {vddd} {e(31)} {vddd} {e(31)+tr} 0 {e(37)} 0 {e(37)+tr} {vddd}
+ {e(41)} {vddd} {e(41)+tr} 0 {e(43)} 0 {e(43)+tr} {vddd} {e(44)} {vddd} {e(44)+tr} 0 {e(46)} 0
+ {e(46)+tr} {vddd} {e(47)} {vddd} {e(47)+tr} 0 {e(48)} 0 {e(48)+tr} {vddd} {e(49)} {vddd} {e(49)+tr}
+ 0 {e(56)} 0 {e(56)+tr} {vddd} {e(57)} {vddd} {e(57)+tr} 0 {e(58)} 0 {e(58)+tr} {vddd} {e(62)} {vddd}
+ {e(62)+tr} 0)
vq5 q5s 0 pwl(0 0 {e(4)} 0 {e(4)+tr} {vddd} {e(5)} {vddd} {e(5)+tr} 0 {e(7)} 0 {e(7)+tr} {vddd}
+ {e(8)} {vddd} {e(8)+tr} 0 {e(9)} 0 {e(9)+tr} {vddd} {e(11)} {vddd} {e(11)+tr} 0 {e(15)} 0 {e(15)+tr}
+ {vddd} {e(17)} {vddd} {e(17)+tr} 0 {e(19)} 0 {e(19)+tr} {vddd} {e(20)} {vddd} {e(20)+tr} 0 {e(21)} 0
+ {e(21)+tr} {vddd} {e(22)} {vddd} {e(22)+tr} 0 {e(24)} 0 {e(24)+tr} {vddd} {e(25)} {vddd} {e(25)+tr}
+ 0 {e(30)} 0 {e(30)+tr} {vddd} {e(31)} {vddd} {e(31)+tr} 0 {e(37)} 0 {e(37)+tr} {vddd} {e(40)} {vddd}
+ {e(40)+tr} 0 {e(43)} 0 {e(43)+tr} {vddd} {e(44)} {vddd} {e(44)+tr} 0 {e(46)} 0 {e(46)+tr} {vddd}
+ {e(47)} {vddd} {e(47)+tr} 0 {e(48)} 0 {e(48)+tr} {vddd} {e(49)} {vddd} {e(49)+tr} 0 {e(56)} 0
+ {e(56)+tr} {vddd} {e(57)} {vddd} {e(57)+tr} 0 {e(58)} 0 {e(58)+tr} {vddd} {e(61)} {vddd} {e(61)+tr}
+ 0)
vq6 q6s 0 pwl(0 0 {e(4)} 0 {e(4)+tr} {vddd} {e(5)} {vddd} {e(5)+tr} 0 {e(7)} 0 {e(7)+tr} {vddd}
+ {e(8)} {vddd} {e(8)+tr} 0 {e(16)} 0 {e(16)+tr} {vddd} {e(17)} {vddd} {e(17)+tr} 0 {e(30)} 0
+ {e(30)+tr} {vddd} {e(31)} {vddd} {e(31)+tr} 0 {e(37)} 0 {e(37)+tr} {vddd} {e(38)} {vddd} {e(38)+tr}
+ 0 {e(43)} 0 {e(43)+tr} {vddd} {e(44)} {vddd} {e(44)+tr} 0 {e(56)} 0 {e(56)+tr} {vddd} {e(57)} {vddd}
+ {e(57)+tr} 0 {e(59)} 0 {e(59)+tr} {vddd} {e(60)} {vddd} {e(60)+tr} 0)

rq0 q0s q0 200
rq1 q1s q1 200
rq2 q2s q2 200
rq3 q3s q3 200
rq4 q4s q4 200
rq5 q5s q5 200
rq6 q6s q6 200

.save v(clk) v(vddd) i(vmeterp) i(vmetern) i(vvddd)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.options method=gear reltol=1e-4
.tran 10p {69*period} 0 50p
.control
run
let idiff = i(vmetern) - i(vmeterp)
meas tran ivddd avg i(vvddd) from=31.25n to=531.25n
meas tran vddd_level find v(vddd) at=1n
let power_vddd_uw = -ivddd * vddd_level * 1e6
echo "power_vddd_uw = $&power_vddd_uw"
set wr_singlescale
set wr_vecnames
wrdata dac_isi.dat clk vddd idiff d0 d1 d2 d3 d4 d5 d6
.endc
.end
