.subckt integrator1 inp inn vgp vgn outp outn trim0 trim1 trim2 vcm ib vdd vss
xnetwork inp inn vgp vgn outp outn trim0 trim1 trim2 vss integrator1_network
xsense outp outn cm vss cm_sense
xamp vgp vgn outp outn cm vcm ib vdd vss opamp1
.ends integrator1

* everything around the opamp, also used by the loop-gain bench
.subckt integrator1_network inp inn vgp vgn outp outn trim0 trim1 trim2 vss
xrinp inp vgp vss integrator1_rin
xrinn inn vgn vss integrator1_rin

* crossed feedback banks
xcp outn vgp trim0 trim1 trim2 vss cap_trim
xcn outp vgn trim0 trim1 trim2 vss cap_trim

* wire estimates
cwgp vgp vss 20f
cwgn vgn vss 20f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator1_network

* rin, 4 x 1 kohm rsil; the dac replica in dac_bias has the same segments
.subckt integrator1_rin a b vss
xr1 a m1 vss rsil w=2u l=286u m=1 b=0
xr2 m1 m2 vss rsil w=2u l=286u m=1 b=0
xr3 m2 m3 vss rsil w=2u l=286u m=1 b=0
xr4 m3 b vss rsil w=2u l=286u m=1 b=0
.ends integrator1_rin
