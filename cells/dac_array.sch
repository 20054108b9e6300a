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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD1 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {dummy, row end} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MU0 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=u0}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {0.26 V overdrive, 460 um2 for 0.08 % matching} 50 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MU1 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=u1}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {unit, as MU0} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MU2 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l14 lab=u2}
C {lab_pin.sym} -20 450 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=vdd}
T {unit, as MU0} 50 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MU3 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l18 lab=u3}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vdd}
T {unit, as MU0} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MU4 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l22 lab=u4}
C {lab_pin.sym} -20 750 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 20 750 0 0 {name=l24 lab=vdd}
T {unit, as MU0} 50 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MU5 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l26 lab=u5}
C {lab_pin.sym} -20 900 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=vdd}
T {unit, as MU0} 50 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MU6 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l30 lab=u6}
C {lab_pin.sym} -20 1050 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 20 1050 0 0 {name=l32 lab=vdd}
T {unit, as MU0} 50 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MM l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l34 lab=md}
C {lab_pin.sym} -20 1200 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vdd}
T {master, one unit} 50 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MD2 l=8u w=57.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 1380 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -20 1350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l40 lab=vdd}
T {dummy, row end} 50 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSP l=6u w=26.88u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=ioutp}
C {lab_pin.sym} 620 30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
T {3.5 I_u, 161 um2 for flicker; fingers 4 % narrower than the replica's: drain 0.25 V higher} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MSN l=6u w=26.88u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l45 lab=ioutn}
C {lab_pin.sym} 620 180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l47 lab=ng}
C {lab_pin.sym} 620 150 0 0 {name=l48 lab=vss}
T {as MSP} 650 130 0 0 0.2 0.2 {}
