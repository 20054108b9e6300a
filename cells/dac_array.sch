v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=pg}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=ng}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=md}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=u0}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=u1}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=u2}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=u3}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=u4}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=u5}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=u6}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=ioutp}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=ioutn}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=vss}
T {unit sources} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD1 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {dummy, row end} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 140 0 0 {name=RU0 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=l6 lab=s0}
T {10.6 kOhm rsil, 2.66 Rin: 0.19 V drop at every corner halves the unit noise; drawn as ten 123.1 um segments} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MU0 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=s0}
C {lab_pin.sym} -20 240 0 0 {name=l8 lab=pg}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=u0}
C {lab_pin.sym} 20 240 0 0 {name=l10 lab=vdd}
T {460 um2 for 0.05 % matching with RU0, 0.15 V vdsat} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 340 0 0 {name=RU1 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 370 0 0 {name=l12 lab=s1}
T {as RU0} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MU1 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l13 lab=s1}
C {lab_pin.sym} -20 440 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 20 470 0 0 {name=l15 lab=u1}
C {lab_pin.sym} 20 440 0 0 {name=l16 lab=vdd}
T {unit, as MU0} 50 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 540 0 0 {name=RU2 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 570 0 0 {name=l18 lab=s2}
T {as RU0} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MU2 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l19 lab=s2}
C {lab_pin.sym} -20 640 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 20 670 0 0 {name=l21 lab=u2}
C {lab_pin.sym} 20 640 0 0 {name=l22 lab=vdd}
T {unit, as MU0} 50 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 740 0 0 {name=RU3 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 710 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 0 770 0 0 {name=l24 lab=s3}
T {as RU0} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MU3 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l25 lab=s3}
C {lab_pin.sym} -20 840 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=u3}
C {lab_pin.sym} 20 840 0 0 {name=l28 lab=vdd}
T {unit, as MU0} 50 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 940 0 0 {name=RU4 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 910 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 0 970 0 0 {name=l30 lab=s4}
T {as RU0} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MU4 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l31 lab=s4}
C {lab_pin.sym} -20 1040 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 20 1070 0 0 {name=l33 lab=u4}
C {lab_pin.sym} 20 1040 0 0 {name=l34 lab=vdd}
T {unit, as MU0} 50 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1140 0 0 {name=RU5 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1110 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 0 1170 0 0 {name=l36 lab=s5}
T {as RU0} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=MU5 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=l37 lab=s5}
C {lab_pin.sym} -20 1240 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 20 1270 0 0 {name=l39 lab=u5}
C {lab_pin.sym} 20 1240 0 0 {name=l40 lab=vdd}
T {unit, as MU0} 50 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1340 0 0 {name=RU6 w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1310 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 0 1370 0 0 {name=l42 lab=s6}
T {as RU0} 30 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MU6 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l43 lab=s6}
C {lab_pin.sym} -20 1440 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 20 1470 0 0 {name=l45 lab=u6}
C {lab_pin.sym} 20 1440 0 0 {name=l46 lab=vdd}
T {unit, as MU0} 50 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1540 0 0 {name=RM w=0.8e-6 l=1231e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 0 1570 0 0 {name=l48 lab=sm}
T {as RU0} 30 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=MM l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l49 lab=sm}
C {lab_pin.sym} -20 1640 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 1670 0 0 {name=l51 lab=md}
C {lab_pin.sym} 20 1640 0 0 {name=l52 lab=vdd}
T {master, as a unit} 50 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MD2 l=4u w=115u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 1930 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l56 lab=vdd}
T {dummy, row end} 50 1880 0 0 0.2 0.2 {}
T {common-mode sinks} 800 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSP l=6u w=80.64u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l57 lab=ioutp}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=ns}
C {lab_pin.sym} 820 30 0 0 {name=l59 lab=ssp}
C {lab_pin.sym} 820 0 0 0 {name=l60 lab=vss}
T {3.5 I_u, 484 um2 for flicker, 0.2 V vdsat; 14 fingers so that MSP and MSN share a centroid} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 90 0 0 {name=RSP w=1e-6 l=633e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 60 0 0 {name=l61 lab=ssp}
C {lab_pin.sym} 800 120 0 0 {name=l62 lab=vss}
T {4.39 kOhm rsil, 1.1 Rin: 0.27 V at every corner; drawn as six 105.5 um segments} 830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MSN l=6u w=80.64u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l63 lab=ioutn}
C {lab_pin.sym} 780 250 0 0 {name=l64 lab=ns}
C {lab_pin.sym} 820 280 0 0 {name=l65 lab=ssn}
C {lab_pin.sym} 820 250 0 0 {name=l66 lab=vss}
T {as MSP} 850 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 340 0 0 {name=RSN w=1e-6 l=633e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 310 0 0 {name=l67 lab=ssn}
C {lab_pin.sym} 800 370 0 0 {name=l68 lab=vss}
T {as RSP} 830 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MSD l=6u w=23.04u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l69 lab=ns}
C {lab_pin.sym} 780 500 0 0 {name=l70 lab=ns}
C {lab_pin.sym} 820 530 0 0 {name=l71 lab=ssd}
C {lab_pin.sym} 820 500 0 0 {name=l72 lab=vss}
T {sink over 3.5, same fingers} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 590 0 0 {name=RSD w=0.5e-6 l=1119e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 560 0 0 {name=l73 lab=ssd}
C {lab_pin.sym} 800 620 0 0 {name=l74 lab=vss}
T {3.5 RSP; drawn as ten 111.9 um segments} 830 580 0 0 0.2 0.2 {}
T {sink bias} 1600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNC l=6u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l77 lab=pc}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 1620 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l80 lab=vss}
T {I_u, two fingers of MREP} 1650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MNK l=10u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 1580 150 0 0 {name=l82 lab=ns}
C {lab_pin.sym} 1620 180 0 0 {name=l83 lab=pc}
C {lab_pin.sym} 1620 150 0 0 {name=l84 lab=vss}
T {long and wide for low vgs: MNC drain near the replica's 0.35 V} 1650 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPD l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 1620 330 0 0 {name=l87 lab=pd}
C {lab_pin.sym} 1620 300 0 0 {name=l88 lab=vdd}
T {wide for low vgs: MNK stays saturated at slow_cold} 1650 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 450 0 0 {name=MPM l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 450 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 1620 480 0 0 {name=l91 lab=ns}
C {lab_pin.sym} 1620 450 0 0 {name=l92 lab=vdd}
T {as MPD, feeds MSD} 1650 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MST l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 1620 630 0 0 {name=l95 lab=ns}
C {lab_pin.sym} 1620 600 0 0 {name=l96 lab=vdd}
T {start-up, about 0.15 uA into ns: the MNK loop also has a zero-current state} 1650 580 0 0 0.2 0.2 {}
