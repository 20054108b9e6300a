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
