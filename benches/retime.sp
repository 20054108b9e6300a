retime register and k0 switches, clock to output, loaded by the dac switch drivers
xdut clk q0 q1 q2 q3 q4 q5 q6 d0 d1 d2 d3 d4 d5 d6
+ k0p0 k0p1 k0p2 k0p3 k0p4 k0p5 k0p6 k0n0 k0n1 k0n2 k0n3 k0n4 k0n5 k0n6
+ refp refn vddd 0 retime

vddd vddd 0 {vddd}
vrefp refp 0 0.85
vrefn refn 0 0.35
vclk clk_s 0 pulse(0 {vddd} 0 50p 50p 3.856n 7.8125n)
rclk clk_s clk 50

* data changes 0.4 ns after each rising edge, as the latch outputs do
vq q_s 0 pulse(0 {vddd} 0.4n 50p 50p 7.7625n 15.625n)
rq q_s qa 200
rq0 qa q0 1
rq1 qa q1 1
rq2 qa q2 1
rq3 qa q3 1
rq4 qa q4 1
rq5 qa q5 1
rq6 qa q6 1

* switch drivers of the dac, with wire and logic input at each dout pin
xsw d0 d1 d2 d3 d4 d5 d6 u0 u1 u2 u3 u4 u5 u6 swp swn vddd 0 dac_switch
cw0 d0 0 25f
cw1 d1 0 25f
cw2 d2 0 25f
cw3 d3 0 25f
cw4 d4 0 25f
cw5 d5 0 25f
cw6 d6 0 25f

* unit currents into the switch pairs stand in for the array, outputs at the virtual grounds
vvdd vdd 0 {vdd}
iu0 vdd u0 17.9u
iu1 vdd u1 17.9u
iu2 vdd u2 17.9u
iu3 vdd u3 17.9u
iu4 vdd u4 17.9u
iu5 vdd u5 17.9u
iu6 vdd u6 17.9u
vswp swp 0 0.6
vswn swn 0 0.6
* k0 resistors of both sides
rk0p k0p0 sum 70k
rk0n k0n0 sum 70k
vsum sum 0 0.6

.tran 10p 40n
.control
run
meas tran vddd_level find v(vddd) at=1n
let half = vddd_level / 2
meas tran tclk_fall when v(clk)=half fall=1
meas tran td_rise when v(d0)=half rise=1
meas tran td_fall when v(d0)=half fall=1
meas tran tk_fall when v(k0p0)=0.6 fall=1
meas tran tclk_fall3 when v(clk)=half fall=2
let clk_to_d_rise_ps = (td_rise - tclk_fall) * 1e12
let clk_to_d_fall_ps = (td_fall - tclk_fall3) * 1e12
let clk_to_k0_ps = (tk_fall - tclk_fall) * 1e12
* a captured 1 at 10 ns, a captured 0 at 18 ns
meas tran k0p_low find v(k0p0) at=10n
meas tran k0n_high find v(k0n0) at=10n
meas tran k0p_high find v(k0p0) at=18n
meas tran k0n_low find v(k0n0) at=18n
meas tran ivddd avg i(vddd) from=7.8125n to=39.0625n
let power_uw = -ivddd * vddd_level * 1e6
echo "clk_to_d_rise_ps = $&clk_to_d_rise_ps"
echo "clk_to_d_fall_ps = $&clk_to_d_fall_ps"
echo "clk_to_k0_ps = $&clk_to_k0_ps"
echo "power_uw = $&power_uw"
.endc
.end
