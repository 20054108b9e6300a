v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=ib}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {own 10 uA diode, long L for matching} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2x: 20 uA into the pmos reference} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos reference, 20 uA} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=cs}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cmfb tail} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {follower at low current: xp 0.3 V up} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 230 0 0 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 340 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {follower at low current: xp 0.3 V up} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M7 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 230 0 0 {name=l27 sig_type=std_logic lab=dp}
C {lab_pin.sym} 660 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {follower current, long L for high r_o} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M8 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 230 0 0 {name=l31 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {follower current, long L for high r_o} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {extra shunt current: room for the signal} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M10 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 430 0 0 {name=l39 sig_type=std_logic lab=xn}
C {lab_pin.sym} 340 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {extra shunt current: room for the signal} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M11 l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l41 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 400 0 0 {name=l42 sig_type=std_logic lab=dp}
C {lab_pin.sym} 660 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {shunt device, sets the dp pole} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M12 l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l45 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 400 0 0 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {shunt device, sets the dp pole} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2x shunt: output current mirror} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M14 l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 600 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2x shunt: output current mirror} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M15 l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l58 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 660 630 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {wide: 0.3 V headroom at 1.08 V} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M16 l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l62 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 980 630 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {wide: 0.3 V headroom at 1.08 V} 1000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M17 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=cm1}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=ctr}
C {lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {cmfb sense: output centre tap} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l69 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 300 800 0 0 {name=l70 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 830 0 0 {name=l71 sig_type=std_logic lab=cs}
C {lab_pin.sym} 340 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {cmfb reference: input common mode} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l73 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 620 800 0 0 {name=l74 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 830 0 0 {name=l75 sig_type=std_logic lab=cs}
C {lab_pin.sym} 660 800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {cmfb reference: input common mode} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=M20 l=1u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l78 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 980 830 0 0 {name=l79 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 980 800 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {diode, mirrors into the loads} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=M21 l=1u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l82 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1300 830 0 0 {name=l83 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1300 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {diode, mirrors into the loads} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RLp1 w=2.0e-6 l=1.656e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1030 0 0 {name=l86 sig_type=std_logic lab=lp1}
T {load, 1.15 x degeneration unit: follower gain 0.78} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=RLp2 w=2.0e-6 l=1.656e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 0 {name=l87 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 320 1030 0 0 {name=l88 sig_type=std_logic lab=lp2}
T {load, 1.15 x degeneration unit: follower gain 0.78} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=RLp3 w=2.0e-6 l=1.656e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l89 sig_type=std_logic lab=lp2}
C {lab_pin.sym} 640 1030 0 0 {name=l90 sig_type=std_logic lab=ctr}
T {load, 1.15 x degeneration unit: follower gain 0.78} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1000 0 0 {name=RLn1 w=2.0e-6 l=1.656e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 970 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 1030 0 0 {name=l92 sig_type=std_logic lab=ln1}
T {load, 1.15 x degeneration unit: follower gain 0.78} 980 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1000 0 0 {name=RLn2 w=2.0e-6 l=1.656e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=l93 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 1280 1030 0 0 {name=l94 sig_type=std_logic lab=ln2}
T {load, 1.15 x degeneration unit: follower gain 0.78} 1300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RLn3 w=2.0e-6 l=1.656e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l95 sig_type=std_logic lab=ln2}
C {lab_pin.sym} 1600 1030 0 0 {name=l96 sig_type=std_logic lab=ctr}
T {load, 1.15 x degeneration unit: follower gain 0.78} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RS1 w=2.0e-6 l=1.408e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l97 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1230 0 0 {name=l98 sig_type=std_logic lab=s1}
T {degeneration, 4 units between sources} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RS2 w=2.0e-6 l=1.408e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 0 {name=l99 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 1230 0 0 {name=l100 sig_type=std_logic lab=s2}
T {degeneration, 4 units between sources} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=RS3 w=2.0e-6 l=1.408e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l101 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 1230 0 0 {name=l102 sig_type=std_logic lab=s3}
T {degeneration, 4 units between sources} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RS4 w=2.0e-6 l=1.408e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1170 0 0 {name=l103 sig_type=std_logic lab=s3}
C {lab_pin.sym} 960 1230 0 0 {name=l104 sig_type=std_logic lab=xn}
T {degeneration, 4 units between sources} 980 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l105 sig_type=std_logic lab=ctr}
C {lab_pin.sym} 0 1430 0 0 {name=l106 sig_type=std_logic lab=vss}
T {1 pF on the centre tap: low common-mode impedance against kickback} 20 1340 0 0 0.2 0.2 {}
