.subckt integrator2 inp inn fip fin outp outn trim0 trim1 trim2 vcm ib vdd vss
xnetwork inp inn fip fin vgp vgn outp outn trim0 trim1 trim2 vss integrator2_network
xsense outp outn cm vss cm_sense
xamp vgp vgn outp outn cm vcm ib vdd vss opamp2
.ends integrator2

* everything around the opamp, also used by the loop-gain bench
.subckt integrator2_network inp inn fip fin vgp vgn outp outn trim0 trim1 trim2 vss

* r2, 3 x 1 kohm rsil per side
xr1 inp ip1 vss rsil w=1u l=144.4u m=1 b=0
xr2 ip1 ip2 vss rsil w=1u l=144.4u m=1 b=0
xr3 ip2 vgp vss rsil w=1u l=144.4u m=1 b=0
xr4 inn in1 vss rsil w=1u l=144.4u m=1 b=0
xr5 in1 in2 vss rsil w=1u l=144.4u m=1 b=0
xr6 in2 vgn vss rsil w=1u l=144.4u m=1 b=0

* feed-in, 4 x 7.5 kohm rsil per side
xf1 fip fp1 vss rsil w=0.5u l=555.7u m=1 b=0
xf2 fp1 fp2 vss rsil w=0.5u l=555.7u m=1 b=0
xf3 fp2 fp3 vss rsil w=0.5u l=555.7u m=1 b=0
xf4 fp3 vgp vss rsil w=0.5u l=555.7u m=1 b=0
xf5 fin fn1 vss rsil w=0.5u l=555.7u m=1 b=0
xf6 fn1 fn2 vss rsil w=0.5u l=555.7u m=1 b=0
xf7 fn2 fn3 vss rsil w=0.5u l=555.7u m=1 b=0
xf8 fn3 vgn vss rsil w=0.5u l=555.7u m=1 b=0

* crossed feedback banks
xcp outn vgp trim0 trim1 trim2 vss cap_trim
xcn outp vgn trim0 trim1 trim2 vss cap_trim

* wire estimates
cwgp vgp vss 20f
cwgn vgn vss 20f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator2_network
