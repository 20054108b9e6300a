v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -20 0 0 {name=p1 lab=pg}
C {ipin.sym} -260 60 0 0 {name=p2 lab=ng}
C {iopin.sym} 3200 -110 1 0 {name=p3 lab=md}
C {iopin.sym} 400 -110 1 0 {name=p4 lab=u0}
C {iopin.sym} 800 -110 1 0 {name=p5 lab=u1}
C {iopin.sym} 1200 -110 1 0 {name=p6 lab=u2}
C {iopin.sym} 1600 -110 1 0 {name=p7 lab=u3}
C {iopin.sym} 2000 -110 1 0 {name=p8 lab=u4}
C {iopin.sym} 2400 -110 1 0 {name=p9 lab=u5}
C {iopin.sym} 2800 -110 1 0 {name=p10 lab=u6}
C {iopin.sym} 5280 -80 3 0 {name=p11 lab=ioutp}
C {iopin.sym} 5700 -80 3 0 {name=p12 lab=ioutn}
C {iopin.sym} -260 -440 0 1 {name=p13 lab=vdd}
C {iopin.sym} -260 260 0 1 {name=p14 lab=vss}
T {unit sources} 340 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -180 0 0 {name=MD1 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, row end} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -320 0 0 {name=RU0 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=MU0 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 400 -250 0 0 {name=l1 lab=s0}
T {10.6 kOhm rsil, 2.66 Rin: 0.19 V drop} 560 -350 0 0 0.2 0.2 {}
T {at every corner halves the unit noise;} 560 -330 0 0 0.2 0.2 {}
T {drawn as ten 123.1 um segments} 560 -310 0 0 0.2 0.2 {}
T {460 um2 for 0.05 % matching} 490 -200 0 0 0.2 0.2 {}
T {with RU0, 0.15 V vdsat} 490 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -320 0 0 {name=RU1 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -180 0 0 {name=MU1 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 800 -250 0 0 {name=l2 lab=s1}
T {as RU0} 960 -350 0 0 0.2 0.2 {}
T {unit, as MU0} 890 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -320 0 0 {name=RU2 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -180 0 0 {name=MU2 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1200 -250 0 0 {name=l3 lab=s2}
T {as RU0} 1360 -350 0 0 0.2 0.2 {}
T {unit, as MU0} 1290 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 -320 0 0 {name=RU3 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -180 0 0 {name=MU3 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1600 -250 0 0 {name=l4 lab=s3}
T {as RU0} 1760 -350 0 0 0.2 0.2 {}
T {unit, as MU0} 1690 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 -320 0 0 {name=RU4 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -180 0 0 {name=MU4 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2000 -250 0 0 {name=l5 lab=s4}
T {as RU0} 2160 -350 0 0 0.2 0.2 {}
T {unit, as MU0} 2090 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 -320 0 0 {name=RU5 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -180 0 0 {name=MU5 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2400 -250 0 0 {name=l6 lab=s5}
T {as RU0} 2560 -350 0 0 0.2 0.2 {}
T {unit, as MU0} 2490 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 -320 0 0 {name=RU6 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -180 0 0 {name=MU6 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2800 -250 0 0 {name=l7 lab=s6}
T {as RU0} 2960 -350 0 0 0.2 0.2 {}
T {unit, as MU0} 2890 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3200 -320 0 0 {name=RM w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -180 0 0 {name=MM l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3200 -250 0 0 {name=l8 lab=sm}
T {as RU0} 3360 -350 0 0 0.2 0.2 {}
T {master, as a unit} 3290 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -180 0 0 {name=MD2 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, row end} 3690 -140 0 0 0.2 0.2 {}
T {sink bias} 3900 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -320 0 1 {name=MPD l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 -160 0 1 {name=MNK l=10u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 60 0 0 {name=MNC l=6u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4020 -220 0 0 {name=l9 lab=pd}
C {lab_wire.sym} 4020 -10 0 0 {name=l10 lab=pc}
C {lab_pin.sym} 3960 -100 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -320 0 0 {name=MPM l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -320 0 0 {name=MST l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -320 0 0 {name=l12 lab=pg}
T {wide for low vgs: MNK stays} 3790 -350 0 0 0.2 0.2 {}
T {saturated at slow_cold} 3790 -330 0 0 0.2 0.2 {}
T {long and wide for low vgs:} 3790 -200 0 0 0.2 0.2 {}
T {MNC drain near the} 3790 -180 0 0 0.2 0.2 {}
T {replica's 0.35 V} 3790 -160 0 0 0.2 0.2 {}
T {I_u, two fingers of MREP} 4100 40 0 0 0.2 0.2 {}
T {as MPD, feeds MSD} 4400 -350 0 0 0.2 0.2 {}
T {start-up, about 0.15 uA into ns:} 4640 -350 0 0 0.2 0.2 {}
T {the MNK loop also has a} 4640 -330 0 0 0.2 0.2 {}
T {zero-current state} 4640 -310 0 0 0.2 0.2 {}
T {common-mode sinks} 4800 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 0 0 0 {name=MSD l=6u w=23.04u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 4860 110 0 0 {name=RSD w=0.5e-6 l=1119e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 4860 65 0 0 {name=l13 lab=ssd}
T {sink over 3.5, same fingers} 5035 -20 0 0 0.2 0.2 {}
T {3.5 RSP; drawn as ten} 5035 90 0 0 0.2 0.2 {}
T {111.9 um segments} 5035 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 0 0 0 {name=MSP l=6u w=80.64u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 5280 110 0 0 {name=RSP w=1e-6 l=633e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5280 65 0 0 {name=l14 lab=ssp}
T {3.5 I_u, 484 um2 for flicker, 0.2 V vdsat;} 5455 -20 0 0 0.2 0.2 {}
T {14 fingers so that MSP and MSN} 5455 0 0 0 0.2 0.2 {}
T {share a centroid} 5455 20 0 0 0.2 0.2 {}
T {4.39 kOhm rsil, 1.1 Rin: 0.27 V at} 5455 90 0 0 0.2 0.2 {}
T {every corner; drawn as six} 5455 110 0 0 0.2 0.2 {}
T {105.5 um segments} 5455 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 0 0 0 {name=MSN l=6u w=80.64u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 5700 110 0 0 {name=RSN w=1e-6 l=633e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5700 65 0 0 {name=l15 lab=ssn}
T {as MSP} 5875 -20 0 0 0.2 0.2 {}
T {as RSP} 5875 90 0 0 0.2 0.2 {}
C {lab_wire.sym} 4660 -160 0 0 {name=l16 lab=ns}
N -40 -180 -40 -440 {}
N 0 -210 0 -230 {}
N 0 -230 0 -440 {}
N 0 -180 10 -180 {}
N 0 -150 0 -130 {}
N 0 -130 10 -130 {}
N 10 -130 10 -180 {}
N 10 -180 10 -230 {}
N 10 -230 0 -230 {}
N 400 -350 400 -440 {}
N 400 -290 400 -210 {}
N 400 -180 410 -180 {}
N 410 -180 410 -240 {}
N 410 -240 550 -240 {}
N 550 -240 550 -440 {}
N 360 -180 360 -20 {}
N 400 -150 400 -110 {}
N 800 -350 800 -440 {}
N 800 -290 800 -210 {}
N 800 -180 810 -180 {}
N 810 -180 810 -240 {}
N 810 -240 950 -240 {}
N 950 -240 950 -440 {}
N 760 -180 760 -20 {}
N 800 -150 800 -110 {}
N 1200 -350 1200 -440 {}
N 1200 -290 1200 -210 {}
N 1200 -180 1210 -180 {}
N 1210 -180 1210 -240 {}
N 1210 -240 1350 -240 {}
N 1350 -240 1350 -440 {}
N 1160 -180 1160 -20 {}
N 1200 -150 1200 -110 {}
N 1600 -350 1600 -440 {}
N 1600 -290 1600 -210 {}
N 1600 -180 1610 -180 {}
N 1610 -180 1610 -240 {}
N 1610 -240 1750 -240 {}
N 1750 -240 1750 -440 {}
N 1560 -180 1560 -20 {}
N 1600 -150 1600 -110 {}
N 2000 -350 2000 -440 {}
N 2000 -290 2000 -210 {}
N 2000 -180 2010 -180 {}
N 2010 -180 2010 -240 {}
N 2010 -240 2150 -240 {}
N 2150 -240 2150 -440 {}
N 1960 -180 1960 -20 {}
N 2000 -150 2000 -110 {}
N 2400 -350 2400 -440 {}
N 2400 -290 2400 -210 {}
N 2400 -180 2410 -180 {}
N 2410 -180 2410 -240 {}
N 2410 -240 2550 -240 {}
N 2550 -240 2550 -440 {}
N 2360 -180 2360 -20 {}
N 2400 -150 2400 -110 {}
N 2800 -350 2800 -440 {}
N 2800 -290 2800 -210 {}
N 2800 -180 2810 -180 {}
N 2810 -180 2810 -240 {}
N 2810 -240 2950 -240 {}
N 2950 -240 2950 -440 {}
N 2760 -180 2760 -20 {}
N 2800 -150 2800 -110 {}
N 3200 -350 3200 -440 {}
N 3200 -290 3200 -210 {}
N 3200 -180 3210 -180 {}
N 3210 -180 3210 -240 {}
N 3210 -240 3350 -240 {}
N 3350 -240 3350 -440 {}
N 3160 -180 3160 -20 {}
N 3200 -150 3200 -110 {}
N 3560 -180 3560 -440 {}
N 3600 -210 3600 -230 {}
N 3600 -230 3600 -440 {}
N 3600 -180 3610 -180 {}
N 3600 -150 3600 -130 {}
N 3600 -130 3610 -130 {}
N 3610 -130 3610 -180 {}
N 3610 -180 3610 -230 {}
N 3610 -230 3600 -230 {}
N 4020 -350 4020 -370 {}
N 4020 -370 4020 -440 {}
N 4020 -320 4010 -320 {}
N 4010 -320 4010 -370 {}
N 4010 -370 4020 -370 {}
N 4020 -290 4020 -250 {}
N 4020 -250 4020 -190 {}
N 4060 -320 4080 -320 {}
N 4080 -320 4080 -250 {}
N 4080 -250 4020 -250 {}
N 4020 -130 4020 20 {}
N 4020 20 4020 30 {}
N 4020 -160 4010 -160 {}
N 4010 -160 4010 -100 {}
N 4010 -100 3960 -100 {}
N 3980 60 -260 60 {}
N 4020 90 4020 190 {}
N 4020 190 4020 260 {}
N 4020 60 4030 60 {}
N 4030 60 4030 190 {}
N 4030 190 4020 190 {}
N 4080 -320 4280 -320 {}
N 4320 -350 4320 -370 {}
N 4320 -370 4320 -440 {}
N 4320 -320 4330 -320 {}
N 4330 -320 4330 -370 {}
N 4330 -370 4320 -370 {}
N 4320 -290 4320 -160 {}
N 4560 -350 4560 -370 {}
N 4560 -370 4560 -440 {}
N 4560 -320 4570 -320 {}
N 4570 -320 4570 -370 {}
N 4570 -370 4560 -370 {}
N 4560 -290 4560 -160 {}
N 4820 0 4820 -160 {}
N 4860 -30 4860 -160 {}
N 4860 30 4860 80 {}
N 4860 140 4860 260 {}
N 4860 0 4870 0 {}
N 4870 0 4870 55 {}
N 4870 55 5020 55 {}
N 5020 55 5020 260 {}
N 5240 0 5240 -160 {}
N 5280 -30 5280 -80 {}
N 5280 30 5280 80 {}
N 5280 140 5280 260 {}
N 5280 0 5290 0 {}
N 5290 0 5290 55 {}
N 5290 55 5440 55 {}
N 5440 55 5440 260 {}
N 5660 0 5660 -160 {}
N 5700 -30 5700 -80 {}
N 5700 30 5700 80 {}
N 5700 140 5700 260 {}
N 5700 0 5710 0 {}
N 5710 0 5710 55 {}
N 5710 55 5860 55 {}
N 5860 55 5860 260 {}
N -260 -440 -40 -440 {}
N -40 -440 0 -440 {}
N 0 -440 400 -440 {}
N 400 -440 550 -440 {}
N 550 -440 800 -440 {}
N 800 -440 950 -440 {}
N 950 -440 1200 -440 {}
N 1200 -440 1350 -440 {}
N 1350 -440 1600 -440 {}
N 1600 -440 1750 -440 {}
N 1750 -440 2000 -440 {}
N 2000 -440 2150 -440 {}
N 2150 -440 2400 -440 {}
N 2400 -440 2550 -440 {}
N 2550 -440 2800 -440 {}
N 2800 -440 2950 -440 {}
N 2950 -440 3200 -440 {}
N 3200 -440 3350 -440 {}
N 3350 -440 3560 -440 {}
N 3560 -440 3600 -440 {}
N 3600 -440 4020 -440 {}
N 4020 -440 4320 -440 {}
N 4320 -440 4560 -440 {}
N -260 260 4020 260 {}
N 4020 260 4860 260 {}
N 4860 260 5020 260 {}
N 5020 260 5280 260 {}
N 5280 260 5440 260 {}
N 5440 260 5700 260 {}
N 5700 260 5860 260 {}
N -260 -20 360 -20 {}
N 360 -20 760 -20 {}
N 760 -20 1160 -20 {}
N 1160 -20 1560 -20 {}
N 1560 -20 1960 -20 {}
N 1960 -20 2360 -20 {}
N 2360 -20 2760 -20 {}
N 2760 -20 3160 -20 {}
N 4060 -160 4320 -160 {}
N 4320 -160 4560 -160 {}
N 4560 -160 4820 -160 {}
N 4820 -160 4860 -160 {}
N 4860 -160 5240 -160 {}
N 5240 -160 5660 -160 {}
