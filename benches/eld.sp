sokmod excess loop delay, rising clock edge to the DAC step at VG1 and the k0 step at the summing node
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/dac.spice
.param period=7.8125n

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd 0 bias
xretime clk q0 q1 q2 q3 q4 q5 q6 d0 d1 d2 d3 d4 d5 d6
+ k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn vddd 0 retime
xdac d0 d1 d2 d3 d4 d5 d6 dacp dacn refp refn ibd vdd vddd 0 dac
xint1 inp inn vg1p vg1n x1p x1n trim0 trim1 trim2 vcm ibo1 vdd 0 integrator1
* the summer's integrator inputs are held, so only the k0 step reaches it
xsum inp inn x2p x2n x2p x2n k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6
+ k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6 sp sn 0 summer
* the preamplifier's output common mode follows vcm, (refp + refn) / 2, as it follows the ladder midpoint
xpre sp sn prep pren vcm ibq vdd 0 qpre

* ammeters at the virtual grounds
vmeterp dacp vg1p 0
vmetern dacn vg1n 0

* dc path across C1 keeps integrator 1 out of saturation while the dac toggles
rdcp x1n vg1p 2k
rdcn x1p vg1n 2k

* the opamp2 bias output needs its diode
xbias2 ibo2 0 diode_load

.subckt diode_load a vss
xm a a vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_s 0 0.85
rrefp refp_s refp 0.5
vrefn refn_s 0 0.35
rrefn refn_s refn 0.5
iibias 0 ibias 10u
vcm_in cm_s 0 0.6
rinp cm_s inp 50
rinn cm_s inn 50
vx2 x2 0 0.6
rx2p x2 x2p 10
rx2n x2 x2n 10
vtrim trim_s 0 {vddd}
rt0 trim_s trim0 1k
vtrim1 trim1 0 0
rt2 trim_s trim2 1k

vclk clk_s 0 pulse(0 {vddd} 0 50p 50p {period/2-50p} {period})
rclk clk_s clk 50

* latch outputs: all low, then all high 0.4 ns after the rising edge of clock 2
vq q_s 0 pwl(0 0 {2*period+0.4n} 0 {2*period+0.45n} {vddd})
rq0 q_s q0 200
rq1 q_s q1 200
rq2 q_s q2 200
rq3 q_s q3 200
rq4 q_s q4 200
rq5 q_s q5 200
rq6 q_s q6 200

.options method=gear reltol=1e-4 rshunt=1e12
.tran 10p {4*period}
.control
run
let idac = i(vmeterp) - i(vmetern)
meas tran idac_before find idac at=19n
meas tran idac_after find idac at=30n
let idac_mid = (idac_before + idac_after) / 2
meas tran t_dac when idac=idac_mid cross=1 from=16n
let vk0 = v(prep) - v(pren)
meas tran vk0_before find vk0 at=19n
meas tran vk0_after find vk0 at=30n
let vk0_mid = (vk0_before + vk0_after) / 2
meas tran t_k0 when vk0=vk0_mid cross=1 from=16n
let tau_t = (t_dac - 2 * 7.8125e-9) / 7.8125e-9
let tau_k0_t = (t_k0 - 2 * 7.8125e-9) / 7.8125e-9
echo "tau_t = $&tau_t"
echo "tau_k0_t = $&tau_k0_t"
.endc
.end
