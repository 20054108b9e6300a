* supplies, reference and bias ramped from zero over 1 us
vvdd vdd_s 0 pwl(0 0 1u {vdd})
rvdd vdd_s vdd 0.2
vvddd vddd_s 0 pwl(0 0 1u {vddd})
rvddd vddd_s vddd 0.2
vrefp refp_s 0 pwl(0 0 1u 0.85)
rrefp refp_s refp 0.5
vrefn refn_s 0 pwl(0 0 1u 0.35)
rrefn refn_s refn 0.5
iibias 0 ibias pwl(0 0 1u 10u)

* clock running from the start, its high level following vddd through 50 ohm
vclkgate clkgate 0 pulse(0 1 0 50p 50p {period/2-50p} {period})
bclk clkb 0 v = v(vddd_s) * v(clkgate)
vclk clk_s clkb 0
rclk clk_s clk 50
