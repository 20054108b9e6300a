v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=x1p}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=x1n}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=x2p}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=x2n}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=k0p0}
C {ipin.sym} -600 -80 0 0 {name=p8 lab=k0p1}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=k0p2}
C {ipin.sym} -600 0 0 0 {name=p10 lab=k0p3}
C {ipin.sym} -600 40 0 0 {name=p11 lab=k0p4}
C {ipin.sym} -600 80 0 0 {name=p12 lab=k0p5}
C {ipin.sym} -600 120 0 0 {name=p13 lab=k0p6}
C {ipin.sym} -600 160 0 0 {name=p14 lab=k0n0}
C {ipin.sym} -600 200 0 0 {name=p15 lab=k0n1}
C {ipin.sym} -600 240 0 0 {name=p16 lab=k0n2}
C {ipin.sym} -600 280 0 0 {name=p17 lab=k0n3}
C {ipin.sym} -600 320 0 0 {name=p18 lab=k0n4}
C {ipin.sym} -600 360 0 0 {name=p19 lab=k0n5}
C {ipin.sym} -600 400 0 0 {name=p20 lab=k0n6}
C {opin.sym} -600 440 0 0 {name=p21 lab=sp}
C {opin.sym} -600 480 0 0 {name=p22 lab=sn}
C {iopin.sym} -600 520 0 0 {name=p23 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rb3p1 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=b3p_1}
T {1450 ohm of 5.8 kohm, 4 segments} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rb3p2 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=b3p_1}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=b3p_2}
T {1450 ohm of 5.8 kohm, 4 segments} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rb3p3 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=b3p_2}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=b3p_3}
T {1450 ohm of 5.8 kohm, 4 segments} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rb3p4 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=b3p_3}
C {lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=sp}
T {1450 ohm of 5.8 kohm, 4 segments} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rb3n1 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=b3n_1}
T {1450 ohm of 5.8 kohm, 4 segments} 20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=Rb3n2 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l11 sig_type=std_logic lab=b3n_1}
C {lab_pin.sym} 320 230 0 0 {name=l12 sig_type=std_logic lab=b3n_2}
T {1450 ohm of 5.8 kohm, 4 segments} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=Rb3n3 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l13 sig_type=std_logic lab=b3n_2}
C {lab_pin.sym} 640 230 0 0 {name=l14 sig_type=std_logic lab=b3n_3}
T {1450 ohm of 5.8 kohm, 4 segments} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=Rb3n4 w=1.0e-6 l=5.371e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l15 sig_type=std_logic lab=b3n_3}
C {lab_pin.sym} 960 230 0 0 {name=l16 sig_type=std_logic lab=sn}
T {1450 ohm of 5.8 kohm, 4 segments} 980 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rc1p1 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=c1p_1}
T {909 ohm of 3.636 kohm, 4 segments} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=Rc1p2 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l19 sig_type=std_logic lab=c1p_1}
C {lab_pin.sym} 320 430 0 0 {name=l20 sig_type=std_logic lab=c1p_2}
T {909 ohm of 3.636 kohm, 4 segments} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=Rc1p3 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l21 sig_type=std_logic lab=c1p_2}
C {lab_pin.sym} 640 430 0 0 {name=l22 sig_type=std_logic lab=c1p_3}
T {909 ohm of 3.636 kohm, 4 segments} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=Rc1p4 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l23 sig_type=std_logic lab=c1p_3}
C {lab_pin.sym} 960 430 0 0 {name=l24 sig_type=std_logic lab=sp}
T {909 ohm of 3.636 kohm, 4 segments} 980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rc1n1 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 0 630 0 0 {name=l26 sig_type=std_logic lab=c1n_1}
T {909 ohm of 3.636 kohm, 4 segments} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=Rc1n2 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l27 sig_type=std_logic lab=c1n_1}
C {lab_pin.sym} 320 630 0 0 {name=l28 sig_type=std_logic lab=c1n_2}
T {909 ohm of 3.636 kohm, 4 segments} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=Rc1n3 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 570 0 0 {name=l29 sig_type=std_logic lab=c1n_2}
C {lab_pin.sym} 640 630 0 0 {name=l30 sig_type=std_logic lab=c1n_3}
T {909 ohm of 3.636 kohm, 4 segments} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=Rc1n4 w=1.0e-6 l=3.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l31 sig_type=std_logic lab=c1n_3}
C {lab_pin.sym} 960 630 0 0 {name=l32 sig_type=std_logic lab=sn}
T {909 ohm of 3.636 kohm, 4 segments} 980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rc2p1 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l33 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 0 830 0 0 {name=l34 sig_type=std_logic lab=c2p_1}
T {1875 ohm of 7.5 kohm, 4 segments} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=Rc2p2 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l35 sig_type=std_logic lab=c2p_1}
C {lab_pin.sym} 320 830 0 0 {name=l36 sig_type=std_logic lab=c2p_2}
T {1875 ohm of 7.5 kohm, 4 segments} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=Rc2p3 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l37 sig_type=std_logic lab=c2p_2}
C {lab_pin.sym} 640 830 0 0 {name=l38 sig_type=std_logic lab=c2p_3}
T {1875 ohm of 7.5 kohm, 4 segments} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=Rc2p4 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 0 {name=l39 sig_type=std_logic lab=c2p_3}
C {lab_pin.sym} 960 830 0 0 {name=l40 sig_type=std_logic lab=sp}
T {1875 ohm of 7.5 kohm, 4 segments} 980 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rc2n1 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l41 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 0 1030 0 0 {name=l42 sig_type=std_logic lab=c2n_1}
T {1875 ohm of 7.5 kohm, 4 segments} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=Rc2n2 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 0 {name=l43 sig_type=std_logic lab=c2n_1}
C {lab_pin.sym} 320 1030 0 0 {name=l44 sig_type=std_logic lab=c2n_2}
T {1875 ohm of 7.5 kohm, 4 segments} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=Rc2n3 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l45 sig_type=std_logic lab=c2n_2}
C {lab_pin.sym} 640 1030 0 0 {name=l46 sig_type=std_logic lab=c2n_3}
T {1875 ohm of 7.5 kohm, 4 segments} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1000 0 0 {name=Rc2n4 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 970 0 0 {name=l47 sig_type=std_logic lab=c2n_3}
C {lab_pin.sym} 960 1030 0 0 {name=l48 sig_type=std_logic lab=sn}
T {1875 ohm of 7.5 kohm, 4 segments} 980 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rk0b0p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l49 sig_type=std_logic lab=k0p0}
C {lab_pin.sym} 0 1230 0 0 {name=l50 sig_type=std_logic lab=k0b0p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=Rk0b0p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 0 {name=l51 sig_type=std_logic lab=k0b0p_1}
C {lab_pin.sym} 320 1230 0 0 {name=l52 sig_type=std_logic lab=k0b0p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=Rk0b0p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l53 sig_type=std_logic lab=k0b0p_2}
C {lab_pin.sym} 640 1230 0 0 {name=l54 sig_type=std_logic lab=k0b0p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=Rk0b0p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1170 0 0 {name=l55 sig_type=std_logic lab=k0b0p_3}
C {lab_pin.sym} 960 1230 0 0 {name=l56 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rk0b0n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l57 sig_type=std_logic lab=k0n0}
C {lab_pin.sym} 0 1430 0 0 {name=l58 sig_type=std_logic lab=k0b0n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1400 0 0 {name=Rk0b0n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1370 0 0 {name=l59 sig_type=std_logic lab=k0b0n_1}
C {lab_pin.sym} 320 1430 0 0 {name=l60 sig_type=std_logic lab=k0b0n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1400 0 0 {name=Rk0b0n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1370 0 0 {name=l61 sig_type=std_logic lab=k0b0n_2}
C {lab_pin.sym} 640 1430 0 0 {name=l62 sig_type=std_logic lab=k0b0n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1400 0 0 {name=Rk0b0n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l63 sig_type=std_logic lab=k0b0n_3}
C {lab_pin.sym} 960 1430 0 0 {name=l64 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rk0b1p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l65 sig_type=std_logic lab=k0p1}
C {lab_pin.sym} 0 1630 0 0 {name=l66 sig_type=std_logic lab=k0b1p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1600 0 0 {name=Rk0b1p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1570 0 0 {name=l67 sig_type=std_logic lab=k0b1p_1}
C {lab_pin.sym} 320 1630 0 0 {name=l68 sig_type=std_logic lab=k0b1p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1600 0 0 {name=Rk0b1p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1570 0 0 {name=l69 sig_type=std_logic lab=k0b1p_2}
C {lab_pin.sym} 640 1630 0 0 {name=l70 sig_type=std_logic lab=k0b1p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1600 0 0 {name=Rk0b1p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1570 0 0 {name=l71 sig_type=std_logic lab=k0b1p_3}
C {lab_pin.sym} 960 1630 0 0 {name=l72 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rk0b1n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l73 sig_type=std_logic lab=k0n1}
C {lab_pin.sym} 0 1830 0 0 {name=l74 sig_type=std_logic lab=k0b1n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1800 0 0 {name=Rk0b1n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1770 0 0 {name=l75 sig_type=std_logic lab=k0b1n_1}
C {lab_pin.sym} 320 1830 0 0 {name=l76 sig_type=std_logic lab=k0b1n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1800 0 0 {name=Rk0b1n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1770 0 0 {name=l77 sig_type=std_logic lab=k0b1n_2}
C {lab_pin.sym} 640 1830 0 0 {name=l78 sig_type=std_logic lab=k0b1n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1800 0 0 {name=Rk0b1n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1770 0 0 {name=l79 sig_type=std_logic lab=k0b1n_3}
C {lab_pin.sym} 960 1830 0 0 {name=l80 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rk0b2p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l81 sig_type=std_logic lab=k0p2}
C {lab_pin.sym} 0 2030 0 0 {name=l82 sig_type=std_logic lab=k0b2p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2000 0 0 {name=Rk0b2p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1970 0 0 {name=l83 sig_type=std_logic lab=k0b2p_1}
C {lab_pin.sym} 320 2030 0 0 {name=l84 sig_type=std_logic lab=k0b2p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2000 0 0 {name=Rk0b2p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1970 0 0 {name=l85 sig_type=std_logic lab=k0b2p_2}
C {lab_pin.sym} 640 2030 0 0 {name=l86 sig_type=std_logic lab=k0b2p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2000 0 0 {name=Rk0b2p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1970 0 0 {name=l87 sig_type=std_logic lab=k0b2p_3}
C {lab_pin.sym} 960 2030 0 0 {name=l88 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=Rk0b2n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l89 sig_type=std_logic lab=k0n2}
C {lab_pin.sym} 0 2230 0 0 {name=l90 sig_type=std_logic lab=k0b2n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2200 0 0 {name=Rk0b2n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2170 0 0 {name=l91 sig_type=std_logic lab=k0b2n_1}
C {lab_pin.sym} 320 2230 0 0 {name=l92 sig_type=std_logic lab=k0b2n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2200 0 0 {name=Rk0b2n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2170 0 0 {name=l93 sig_type=std_logic lab=k0b2n_2}
C {lab_pin.sym} 640 2230 0 0 {name=l94 sig_type=std_logic lab=k0b2n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2200 0 0 {name=Rk0b2n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2170 0 0 {name=l95 sig_type=std_logic lab=k0b2n_3}
C {lab_pin.sym} 960 2230 0 0 {name=l96 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rk0b3p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l97 sig_type=std_logic lab=k0p3}
C {lab_pin.sym} 0 2430 0 0 {name=l98 sig_type=std_logic lab=k0b3p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2400 0 0 {name=Rk0b3p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2370 0 0 {name=l99 sig_type=std_logic lab=k0b3p_1}
C {lab_pin.sym} 320 2430 0 0 {name=l100 sig_type=std_logic lab=k0b3p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2400 0 0 {name=Rk0b3p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2370 0 0 {name=l101 sig_type=std_logic lab=k0b3p_2}
C {lab_pin.sym} 640 2430 0 0 {name=l102 sig_type=std_logic lab=k0b3p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2400 0 0 {name=Rk0b3p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2370 0 0 {name=l103 sig_type=std_logic lab=k0b3p_3}
C {lab_pin.sym} 960 2430 0 0 {name=l104 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=Rk0b3n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l105 sig_type=std_logic lab=k0n3}
C {lab_pin.sym} 0 2630 0 0 {name=l106 sig_type=std_logic lab=k0b3n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2600 0 0 {name=Rk0b3n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2570 0 0 {name=l107 sig_type=std_logic lab=k0b3n_1}
C {lab_pin.sym} 320 2630 0 0 {name=l108 sig_type=std_logic lab=k0b3n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2600 0 0 {name=Rk0b3n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2570 0 0 {name=l109 sig_type=std_logic lab=k0b3n_2}
C {lab_pin.sym} 640 2630 0 0 {name=l110 sig_type=std_logic lab=k0b3n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2600 0 0 {name=Rk0b3n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2570 0 0 {name=l111 sig_type=std_logic lab=k0b3n_3}
C {lab_pin.sym} 960 2630 0 0 {name=l112 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=Rk0b4p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l113 sig_type=std_logic lab=k0p4}
C {lab_pin.sym} 0 2830 0 0 {name=l114 sig_type=std_logic lab=k0b4p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2800 0 0 {name=Rk0b4p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2770 0 0 {name=l115 sig_type=std_logic lab=k0b4p_1}
C {lab_pin.sym} 320 2830 0 0 {name=l116 sig_type=std_logic lab=k0b4p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2800 0 0 {name=Rk0b4p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2770 0 0 {name=l117 sig_type=std_logic lab=k0b4p_2}
C {lab_pin.sym} 640 2830 0 0 {name=l118 sig_type=std_logic lab=k0b4p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2800 0 0 {name=Rk0b4p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2770 0 0 {name=l119 sig_type=std_logic lab=k0b4p_3}
C {lab_pin.sym} 960 2830 0 0 {name=l120 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=Rk0b4n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l121 sig_type=std_logic lab=k0n4}
C {lab_pin.sym} 0 3030 0 0 {name=l122 sig_type=std_logic lab=k0b4n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3000 0 0 {name=Rk0b4n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2970 0 0 {name=l123 sig_type=std_logic lab=k0b4n_1}
C {lab_pin.sym} 320 3030 0 0 {name=l124 sig_type=std_logic lab=k0b4n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3000 0 0 {name=Rk0b4n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2970 0 0 {name=l125 sig_type=std_logic lab=k0b4n_2}
C {lab_pin.sym} 640 3030 0 0 {name=l126 sig_type=std_logic lab=k0b4n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3000 0 0 {name=Rk0b4n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2970 0 0 {name=l127 sig_type=std_logic lab=k0b4n_3}
C {lab_pin.sym} 960 3030 0 0 {name=l128 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=Rk0b5p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l129 sig_type=std_logic lab=k0p5}
C {lab_pin.sym} 0 3230 0 0 {name=l130 sig_type=std_logic lab=k0b5p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3200 0 0 {name=Rk0b5p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3170 0 0 {name=l131 sig_type=std_logic lab=k0b5p_1}
C {lab_pin.sym} 320 3230 0 0 {name=l132 sig_type=std_logic lab=k0b5p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3200 0 0 {name=Rk0b5p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3170 0 0 {name=l133 sig_type=std_logic lab=k0b5p_2}
C {lab_pin.sym} 640 3230 0 0 {name=l134 sig_type=std_logic lab=k0b5p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3200 0 0 {name=Rk0b5p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3170 0 0 {name=l135 sig_type=std_logic lab=k0b5p_3}
C {lab_pin.sym} 960 3230 0 0 {name=l136 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3400 0 0 {name=Rk0b5n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l137 sig_type=std_logic lab=k0n5}
C {lab_pin.sym} 0 3430 0 0 {name=l138 sig_type=std_logic lab=k0b5n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3400 0 0 {name=Rk0b5n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3370 0 0 {name=l139 sig_type=std_logic lab=k0b5n_1}
C {lab_pin.sym} 320 3430 0 0 {name=l140 sig_type=std_logic lab=k0b5n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3400 0 0 {name=Rk0b5n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3370 0 0 {name=l141 sig_type=std_logic lab=k0b5n_2}
C {lab_pin.sym} 640 3430 0 0 {name=l142 sig_type=std_logic lab=k0b5n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3400 0 0 {name=Rk0b5n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3370 0 0 {name=l143 sig_type=std_logic lab=k0b5n_3}
C {lab_pin.sym} 960 3430 0 0 {name=l144 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=Rk0b6p1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l145 sig_type=std_logic lab=k0p6}
C {lab_pin.sym} 0 3630 0 0 {name=l146 sig_type=std_logic lab=k0b6p_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3600 0 0 {name=Rk0b6p2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3570 0 0 {name=l147 sig_type=std_logic lab=k0b6p_1}
C {lab_pin.sym} 320 3630 0 0 {name=l148 sig_type=std_logic lab=k0b6p_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3600 0 0 {name=Rk0b6p3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3570 0 0 {name=l149 sig_type=std_logic lab=k0b6p_2}
C {lab_pin.sym} 640 3630 0 0 {name=l150 sig_type=std_logic lab=k0b6p_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3600 0 0 {name=Rk0b6p4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3570 0 0 {name=l151 sig_type=std_logic lab=k0b6p_3}
C {lab_pin.sym} 960 3630 0 0 {name=l152 sig_type=std_logic lab=sp}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3800 0 0 {name=Rk0b6n1 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l153 sig_type=std_logic lab=k0n6}
C {lab_pin.sym} 0 3830 0 0 {name=l154 sig_type=std_logic lab=k0b6n_1}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 20 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3800 0 0 {name=Rk0b6n2 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3770 0 0 {name=l155 sig_type=std_logic lab=k0b6n_1}
C {lab_pin.sym} 320 3830 0 0 {name=l156 sig_type=std_logic lab=k0b6n_2}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 340 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3800 0 0 {name=Rk0b6n3 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3770 0 0 {name=l157 sig_type=std_logic lab=k0b6n_2}
C {lab_pin.sym} 640 3830 0 0 {name=l158 sig_type=std_logic lab=k0b6n_3}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 660 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3800 0 0 {name=Rk0b6n4 w=0.5e-6 l=34.186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3770 0 0 {name=l159 sig_type=std_logic lab=k0b6n_3}
C {lab_pin.sym} 960 3830 0 0 {name=l160 sig_type=std_logic lab=sn}
T {17500 ohm of 70 kohm, 4 segments: distributed c} 980 3740 0 0 0.2 0.2 {}
