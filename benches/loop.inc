.param amp=0.35397
.param period=7.8125n

xdut inp inn refp refn ibias clk trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 vdd vddd 0 sokmod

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

