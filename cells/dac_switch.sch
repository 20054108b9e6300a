v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=d1}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=d2}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=d3}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=d4}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=d5}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=d6}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=u0}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=u1}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=u2}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=u3}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=u4}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=u5}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=u6}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=ioutp}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=ioutn}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=vddd}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=u0}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ioutp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=u0}
T {8 um in triode, 30 mV drop at slow_cold, body on the unit drain} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MN0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=u0}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=ioutn}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=db0}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=u0}
T {d = 1 steers the unit to ioutn} 50 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 20 380 0 0 {name=l10 lab=db0}
C {lab_pin.sym} -20 350 0 0 {name=l11 lab=d0}
C {lab_pin.sym} 20 350 0 0 {name=l12 lab=vddd}
T {one inverter: both gates within 30 ps} 50 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l13 lab=db0}
C {lab_pin.sym} 20 530 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l15 lab=d0}
C {lab_pin.sym} 20 500 0 0 {name=l16 lab=vss}
T {drives 24 fF of switch gate} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=u1}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=ioutp}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=u1}
T {as MP0} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l21 lab=u1}
C {lab_pin.sym} 820 180 0 0 {name=l22 lab=ioutn}
C {lab_pin.sym} 780 150 0 0 {name=l23 lab=db1}
C {lab_pin.sym} 820 150 0 0 {name=l24 lab=u1}
T {as MP0} 850 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 820 380 0 0 {name=l26 lab=db1}
C {lab_pin.sym} 780 350 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 820 350 0 0 {name=l28 lab=vddd}
T {as MIP0} 850 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l29 lab=db1}
C {lab_pin.sym} 820 530 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 820 500 0 0 {name=l32 lab=vss}
T {as MIN0} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=u2}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=ioutp}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=u2}
T {as MP0} 1650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l37 lab=u2}
C {lab_pin.sym} 1620 180 0 0 {name=l38 lab=ioutn}
C {lab_pin.sym} 1580 150 0 0 {name=l39 lab=db2}
C {lab_pin.sym} 1620 150 0 0 {name=l40 lab=u2}
T {as MP0} 1650 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l41 lab=vddd}
C {lab_pin.sym} 1620 380 0 0 {name=l42 lab=db2}
C {lab_pin.sym} 1580 350 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 1620 350 0 0 {name=l44 lab=vddd}
T {as MIP0} 1650 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l45 lab=db2}
C {lab_pin.sym} 1620 530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 1620 500 0 0 {name=l48 lab=vss}
T {as MIN0} 1650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=u3}
C {lab_pin.sym} 2420 30 0 0 {name=l50 lab=ioutp}
C {lab_pin.sym} 2380 0 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=u3}
T {as MP0} 2450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l53 lab=u3}
C {lab_pin.sym} 2420 180 0 0 {name=l54 lab=ioutn}
C {lab_pin.sym} 2380 150 0 0 {name=l55 lab=db3}
C {lab_pin.sym} 2420 150 0 0 {name=l56 lab=u3}
T {as MP0} 2450 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 350 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 320 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 2420 380 0 0 {name=l58 lab=db3}
C {lab_pin.sym} 2380 350 0 0 {name=l59 lab=d3}
C {lab_pin.sym} 2420 350 0 0 {name=l60 lab=vddd}
T {as MIP0} 2450 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l61 lab=db3}
C {lab_pin.sym} 2420 530 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l63 lab=d3}
C {lab_pin.sym} 2420 500 0 0 {name=l64 lab=vss}
T {as MIN0} 2450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l65 lab=u4}
C {lab_pin.sym} 3220 30 0 0 {name=l66 lab=ioutp}
C {lab_pin.sym} 3180 0 0 0 {name=l67 lab=d4}
C {lab_pin.sym} 3220 0 0 0 {name=l68 lab=u4}
T {as MP0} 3250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MN4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 0 {name=l69 lab=u4}
C {lab_pin.sym} 3220 180 0 0 {name=l70 lab=ioutn}
C {lab_pin.sym} 3180 150 0 0 {name=l71 lab=db4}
C {lab_pin.sym} 3220 150 0 0 {name=l72 lab=u4}
T {as MP0} 3250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 350 0 0 {name=MIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 320 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 3220 380 0 0 {name=l74 lab=db4}
C {lab_pin.sym} 3180 350 0 0 {name=l75 lab=d4}
C {lab_pin.sym} 3220 350 0 0 {name=l76 lab=vddd}
T {as MIP0} 3250 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l77 lab=db4}
C {lab_pin.sym} 3220 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 3180 500 0 0 {name=l79 lab=d4}
C {lab_pin.sym} 3220 500 0 0 {name=l80 lab=vss}
T {as MIN0} 3250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l81 lab=u5}
C {lab_pin.sym} 4020 30 0 0 {name=l82 lab=ioutp}
C {lab_pin.sym} 3980 0 0 0 {name=l83 lab=d5}
C {lab_pin.sym} 4020 0 0 0 {name=l84 lab=u5}
T {as MP0} 4050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 150 0 0 {name=MN5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 120 0 0 {name=l85 lab=u5}
C {lab_pin.sym} 4020 180 0 0 {name=l86 lab=ioutn}
C {lab_pin.sym} 3980 150 0 0 {name=l87 lab=db5}
C {lab_pin.sym} 4020 150 0 0 {name=l88 lab=u5}
T {as MP0} 4050 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 350 0 0 {name=MIP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 320 0 0 {name=l89 lab=vddd}
C {lab_pin.sym} 4020 380 0 0 {name=l90 lab=db5}
C {lab_pin.sym} 3980 350 0 0 {name=l91 lab=d5}
C {lab_pin.sym} 4020 350 0 0 {name=l92 lab=vddd}
T {as MIP0} 4050 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=MIN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 0 {name=l93 lab=db5}
C {lab_pin.sym} 4020 530 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 3980 500 0 0 {name=l95 lab=d5}
C {lab_pin.sym} 4020 500 0 0 {name=l96 lab=vss}
T {as MIN0} 4050 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l97 lab=u6}
C {lab_pin.sym} 4820 30 0 0 {name=l98 lab=ioutp}
C {lab_pin.sym} 4780 0 0 0 {name=l99 lab=d6}
C {lab_pin.sym} 4820 0 0 0 {name=l100 lab=u6}
T {as MP0} 4850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 150 0 0 {name=MN6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 120 0 0 {name=l101 lab=u6}
C {lab_pin.sym} 4820 180 0 0 {name=l102 lab=ioutn}
C {lab_pin.sym} 4780 150 0 0 {name=l103 lab=db6}
C {lab_pin.sym} 4820 150 0 0 {name=l104 lab=u6}
T {as MP0} 4850 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 350 0 0 {name=MIP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 320 0 0 {name=l105 lab=vddd}
C {lab_pin.sym} 4820 380 0 0 {name=l106 lab=db6}
C {lab_pin.sym} 4780 350 0 0 {name=l107 lab=d6}
C {lab_pin.sym} 4820 350 0 0 {name=l108 lab=vddd}
T {as MIP0} 4850 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 500 0 0 {name=MIN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 470 0 0 {name=l109 lab=db6}
C {lab_pin.sym} 4820 530 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 4780 500 0 0 {name=l111 lab=d6}
C {lab_pin.sym} 4820 500 0 0 {name=l112 lab=vss}
T {as MIN0} 4850 480 0 0 0.2 0.2 {}
