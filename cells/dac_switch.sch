v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=d0}
C {ipin.sym} 680 0 0 0 {name=p2 lab=d1}
C {ipin.sym} 1360 0 0 0 {name=p3 lab=d2}
C {ipin.sym} 2040 0 0 0 {name=p4 lab=d3}
C {ipin.sym} 2720 0 0 0 {name=p5 lab=d4}
C {ipin.sym} 3400 0 0 0 {name=p6 lab=d5}
C {ipin.sym} 4080 0 0 0 {name=p7 lab=d6}
C {iopin.sym} 400 -100 3 0 {name=p8 lab=u0}
C {iopin.sym} 1080 -100 3 0 {name=p9 lab=u1}
C {iopin.sym} 1760 -100 3 0 {name=p10 lab=u2}
C {iopin.sym} 2440 -100 3 0 {name=p11 lab=u3}
C {iopin.sym} 3120 -100 3 0 {name=p12 lab=u4}
C {iopin.sym} 3800 -100 3 0 {name=p13 lab=u5}
C {iopin.sym} 4480 -100 3 0 {name=p14 lab=u6}
C {iopin.sym} 4740 140 0 0 {name=p15 lab=ioutp}
C {iopin.sym} 4740 180 0 0 {name=p16 lab=ioutn}
C {iopin.sym} -80 -300 0 1 {name=p17 lab=vddd}
C {iopin.sym} -80 260 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -220 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 0 0 0 {name=MP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 0 0 1 {name=MN0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 140 -160 0 0 {name=l1 lab=db0}
T {8 um in triode, 30 mV drop at slow_cold,} 95 40 0 0 0.2 0.2 {}
T {body on the unit drain} 95 60 0 0 0.2 0.2 {}
T {d = 1 steers the unit to ioutn} 325 80 0 0 0.2 0.2 {}
T {one inverter: both gates within 30 ps} 160 -250 0 0 0.2 0.2 {}
T {drives 24 fF of switch gate} 160 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -220 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 0 0 1 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 820 -160 0 0 {name=l2 lab=db1}
T {as MP0} 890 40 0 0 0.2 0.2 {}
T {as MN0} 1005 80 0 0 0.2 0.2 {}
T {as MIP0} 840 -250 0 0 0.2 0.2 {}
T {as MIN0} 840 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -220 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -100 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1870 0 0 1 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1500 -160 0 0 {name=l3 lab=db2}
T {as MP0} 1570 40 0 0 0.2 0.2 {}
T {as MN0} 1685 80 0 0 0.2 0.2 {}
T {as MIP0} 1520 -250 0 0 0.2 0.2 {}
T {as MIN0} 1520 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -220 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 0 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 0 0 1 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2180 -160 0 0 {name=l4 lab=db3}
T {as MP0} 2250 40 0 0 0.2 0.2 {}
T {as MN0} 2365 80 0 0 0.2 0.2 {}
T {as MIP0} 2200 -250 0 0 0.2 0.2 {}
T {as MIN0} 2200 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -220 0 0 {name=MIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -100 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 0 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3230 0 0 1 {name=MN4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2860 -160 0 0 {name=l5 lab=db4}
T {as MP0} 2930 40 0 0 0.2 0.2 {}
T {as MN0} 3045 80 0 0 0.2 0.2 {}
T {as MIP0} 2880 -250 0 0 0.2 0.2 {}
T {as MIN0} 2880 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -220 0 0 {name=MIP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -100 0 0 {name=MIN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3690 0 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3910 0 0 1 {name=MN5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3540 -160 0 0 {name=l6 lab=db5}
T {as MP0} 3610 40 0 0 0.2 0.2 {}
T {as MN0} 3725 80 0 0 0.2 0.2 {}
T {as MIP0} 3560 -250 0 0 0.2 0.2 {}
T {as MIN0} 3560 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -220 0 0 {name=MIP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 -100 0 0 {name=MIN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4370 0 0 0 {name=MP6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4590 0 0 1 {name=MN6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 4220 -160 0 0 {name=l7 lab=db6}
T {as MP0} 4290 40 0 0 0.2 0.2 {}
T {as MN0} 4405 80 0 0 0.2 0.2 {}
T {as MIP0} 4240 -250 0 0 0.2 0.2 {}
T {as MIN0} 4240 -115 0 0 0.2 0.2 {}
N 0 0 40 0 {}
N 40 -220 40 -100 {}
N 40 -100 40 0 {}
N 80 -250 80 -270 {}
N 80 -270 80 -300 {}
N 80 -220 90 -220 {}
N 90 -220 90 -270 {}
N 90 -270 80 -270 {}
N 80 -190 80 -160 {}
N 80 -160 80 -130 {}
N 80 -70 80 -50 {}
N 80 -50 80 260 {}
N 80 -100 90 -100 {}
N 90 -100 90 -50 {}
N 90 -50 80 -50 {}
N 40 0 270 0 {}
N 310 -30 310 -50 {}
N 310 -50 310 -60 {}
N 310 -60 400 -60 {}
N 490 -30 490 -50 {}
N 490 -50 490 -60 {}
N 490 -60 400 -60 {}
N 400 -60 400 -100 {}
N 310 0 320 0 {}
N 320 0 320 -50 {}
N 320 -50 310 -50 {}
N 490 0 480 0 {}
N 480 0 480 -50 {}
N 480 -50 490 -50 {}
N 80 -160 570 -160 {}
N 570 -160 570 0 {}
N 570 0 530 0 {}
N 310 30 310 140 {}
N 490 30 490 180 {}
N 680 0 720 0 {}
N 720 -220 720 -100 {}
N 720 -100 720 0 {}
N 760 -250 760 -270 {}
N 760 -270 760 -300 {}
N 760 -220 770 -220 {}
N 770 -220 770 -270 {}
N 770 -270 760 -270 {}
N 760 -190 760 -160 {}
N 760 -160 760 -130 {}
N 760 -70 760 -50 {}
N 760 -50 760 260 {}
N 760 -100 770 -100 {}
N 770 -100 770 -50 {}
N 770 -50 760 -50 {}
N 720 0 950 0 {}
N 990 -30 990 -50 {}
N 990 -50 990 -60 {}
N 990 -60 1080 -60 {}
N 1170 -30 1170 -50 {}
N 1170 -50 1170 -60 {}
N 1170 -60 1080 -60 {}
N 1080 -60 1080 -100 {}
N 990 0 1000 0 {}
N 1000 0 1000 -50 {}
N 1000 -50 990 -50 {}
N 1170 0 1160 0 {}
N 1160 0 1160 -50 {}
N 1160 -50 1170 -50 {}
N 760 -160 1250 -160 {}
N 1250 -160 1250 0 {}
N 1250 0 1210 0 {}
N 990 30 990 140 {}
N 1170 30 1170 180 {}
N 1360 0 1400 0 {}
N 1400 -220 1400 -100 {}
N 1400 -100 1400 0 {}
N 1440 -250 1440 -270 {}
N 1440 -270 1440 -300 {}
N 1440 -220 1450 -220 {}
N 1450 -220 1450 -270 {}
N 1450 -270 1440 -270 {}
N 1440 -190 1440 -160 {}
N 1440 -160 1440 -130 {}
N 1440 -70 1440 -50 {}
N 1440 -50 1440 260 {}
N 1440 -100 1450 -100 {}
N 1450 -100 1450 -50 {}
N 1450 -50 1440 -50 {}
N 1400 0 1630 0 {}
N 1670 -30 1670 -50 {}
N 1670 -50 1670 -60 {}
N 1670 -60 1760 -60 {}
N 1850 -30 1850 -50 {}
N 1850 -50 1850 -60 {}
N 1850 -60 1760 -60 {}
N 1760 -60 1760 -100 {}
N 1670 0 1680 0 {}
N 1680 0 1680 -50 {}
N 1680 -50 1670 -50 {}
N 1850 0 1840 0 {}
N 1840 0 1840 -50 {}
N 1840 -50 1850 -50 {}
N 1440 -160 1930 -160 {}
N 1930 -160 1930 0 {}
N 1930 0 1890 0 {}
N 1670 30 1670 140 {}
N 1850 30 1850 180 {}
N 2040 0 2080 0 {}
N 2080 -220 2080 -100 {}
N 2080 -100 2080 0 {}
N 2120 -250 2120 -270 {}
N 2120 -270 2120 -300 {}
N 2120 -220 2130 -220 {}
N 2130 -220 2130 -270 {}
N 2130 -270 2120 -270 {}
N 2120 -190 2120 -160 {}
N 2120 -160 2120 -130 {}
N 2120 -70 2120 -50 {}
N 2120 -50 2120 260 {}
N 2120 -100 2130 -100 {}
N 2130 -100 2130 -50 {}
N 2130 -50 2120 -50 {}
N 2080 0 2310 0 {}
N 2350 -30 2350 -50 {}
N 2350 -50 2350 -60 {}
N 2350 -60 2440 -60 {}
N 2530 -30 2530 -50 {}
N 2530 -50 2530 -60 {}
N 2530 -60 2440 -60 {}
N 2440 -60 2440 -100 {}
N 2350 0 2360 0 {}
N 2360 0 2360 -50 {}
N 2360 -50 2350 -50 {}
N 2530 0 2520 0 {}
N 2520 0 2520 -50 {}
N 2520 -50 2530 -50 {}
N 2120 -160 2610 -160 {}
N 2610 -160 2610 0 {}
N 2610 0 2570 0 {}
N 2350 30 2350 140 {}
N 2530 30 2530 180 {}
N 2720 0 2760 0 {}
N 2760 -220 2760 -100 {}
N 2760 -100 2760 0 {}
N 2800 -250 2800 -270 {}
N 2800 -270 2800 -300 {}
N 2800 -220 2810 -220 {}
N 2810 -220 2810 -270 {}
N 2810 -270 2800 -270 {}
N 2800 -190 2800 -160 {}
N 2800 -160 2800 -130 {}
N 2800 -70 2800 -50 {}
N 2800 -50 2800 260 {}
N 2800 -100 2810 -100 {}
N 2810 -100 2810 -50 {}
N 2810 -50 2800 -50 {}
N 2760 0 2990 0 {}
N 3030 -30 3030 -50 {}
N 3030 -50 3030 -60 {}
N 3030 -60 3120 -60 {}
N 3210 -30 3210 -50 {}
N 3210 -50 3210 -60 {}
N 3210 -60 3120 -60 {}
N 3120 -60 3120 -100 {}
N 3030 0 3040 0 {}
N 3040 0 3040 -50 {}
N 3040 -50 3030 -50 {}
N 3210 0 3200 0 {}
N 3200 0 3200 -50 {}
N 3200 -50 3210 -50 {}
N 2800 -160 3290 -160 {}
N 3290 -160 3290 0 {}
N 3290 0 3250 0 {}
N 3030 30 3030 140 {}
N 3210 30 3210 180 {}
N 3400 0 3440 0 {}
N 3440 -220 3440 -100 {}
N 3440 -100 3440 0 {}
N 3480 -250 3480 -270 {}
N 3480 -270 3480 -300 {}
N 3480 -220 3490 -220 {}
N 3490 -220 3490 -270 {}
N 3490 -270 3480 -270 {}
N 3480 -190 3480 -160 {}
N 3480 -160 3480 -130 {}
N 3480 -70 3480 -50 {}
N 3480 -50 3480 260 {}
N 3480 -100 3490 -100 {}
N 3490 -100 3490 -50 {}
N 3490 -50 3480 -50 {}
N 3440 0 3670 0 {}
N 3710 -30 3710 -50 {}
N 3710 -50 3710 -60 {}
N 3710 -60 3800 -60 {}
N 3890 -30 3890 -50 {}
N 3890 -50 3890 -60 {}
N 3890 -60 3800 -60 {}
N 3800 -60 3800 -100 {}
N 3710 0 3720 0 {}
N 3720 0 3720 -50 {}
N 3720 -50 3710 -50 {}
N 3890 0 3880 0 {}
N 3880 0 3880 -50 {}
N 3880 -50 3890 -50 {}
N 3480 -160 3970 -160 {}
N 3970 -160 3970 0 {}
N 3970 0 3930 0 {}
N 3710 30 3710 140 {}
N 3890 30 3890 180 {}
N 4080 0 4120 0 {}
N 4120 -220 4120 -100 {}
N 4120 -100 4120 0 {}
N 4160 -250 4160 -270 {}
N 4160 -270 4160 -300 {}
N 4160 -220 4170 -220 {}
N 4170 -220 4170 -270 {}
N 4170 -270 4160 -270 {}
N 4160 -190 4160 -160 {}
N 4160 -160 4160 -130 {}
N 4160 -70 4160 -50 {}
N 4160 -50 4160 260 {}
N 4160 -100 4170 -100 {}
N 4170 -100 4170 -50 {}
N 4170 -50 4160 -50 {}
N 4120 0 4350 0 {}
N 4390 -30 4390 -50 {}
N 4390 -50 4390 -60 {}
N 4390 -60 4480 -60 {}
N 4570 -30 4570 -50 {}
N 4570 -50 4570 -60 {}
N 4570 -60 4480 -60 {}
N 4480 -60 4480 -100 {}
N 4390 0 4400 0 {}
N 4400 0 4400 -50 {}
N 4400 -50 4390 -50 {}
N 4570 0 4560 0 {}
N 4560 0 4560 -50 {}
N 4560 -50 4570 -50 {}
N 4160 -160 4650 -160 {}
N 4650 -160 4650 0 {}
N 4650 0 4610 0 {}
N 4390 30 4390 140 {}
N 4570 30 4570 180 {}
N -80 -300 80 -300 {}
N 80 -300 760 -300 {}
N 760 -300 1440 -300 {}
N 1440 -300 2120 -300 {}
N 2120 -300 2800 -300 {}
N 2800 -300 3480 -300 {}
N 3480 -300 4160 -300 {}
N -80 260 80 260 {}
N 80 260 760 260 {}
N 760 260 1440 260 {}
N 1440 260 2120 260 {}
N 2120 260 2800 260 {}
N 2800 260 3480 260 {}
N 3480 260 4160 260 {}
N 310 140 990 140 {}
N 990 140 1670 140 {}
N 1670 140 2350 140 {}
N 2350 140 3030 140 {}
N 3030 140 3710 140 {}
N 3710 140 4390 140 {}
N 4390 140 4740 140 {}
N 490 180 1170 180 {}
N 1170 180 1850 180 {}
N 1850 180 2530 180 {}
N 2530 180 3210 180 {}
N 3210 180 3890 180 {}
N 3890 180 4570 180 {}
N 4570 180 4740 180 {}
