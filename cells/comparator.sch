v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=refp}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=refn}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=clk}
C {opin.sym} -600 -160 0 0 {name=p6 lab=q}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vddd}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {short L: tail switch, 0.1 ns pull-down} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 um2 per input: 1.2 mV sigma(vth), four devices 2.5 mV; narrow for low cgd} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M3 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l9 sig_type=std_logic lab=da}
C {lab_pin.sym} 300 200 0 0 {name=l10 sig_type=std_logic lab=refn}
C {lab_pin.sym} 340 230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 um2 per input: 1.2 mV sigma(vth), four devices 2.5 mV; narrow for low cgd} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M4 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 um2 per input: 1.2 mV sigma(vth), four devices 2.5 mV; narrow for low cgd} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M5 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 940 200 0 0 {name=l18 sig_type=std_logic lab=refp}
C {lab_pin.sym} 980 230 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 um2 per input: 1.2 mV sigma(vth), four devices 2.5 mV; narrow for low cgd} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M22 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 430 0 0 {name=l23 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {half-width dummy: overlap equals the input cgd, cancels kickback} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M23 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l25 sig_type=std_logic lab=db}
C {lab_pin.sym} 300 400 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 430 0 0 {name=l27 sig_type=std_logic lab=db}
C {lab_pin.sym} 340 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {half-width dummy: overlap equals the input cgd, cancels kickback} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M24 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l29 sig_type=std_logic lab=da}
C {lab_pin.sym} 620 400 0 0 {name=l30 sig_type=std_logic lab=refp}
C {lab_pin.sym} 660 430 0 0 {name=l31 sig_type=std_logic lab=da}
C {lab_pin.sym} 660 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half-width dummy: overlap equals the input cgd, cancels kickback} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M25 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l33 sig_type=std_logic lab=db}
C {lab_pin.sym} 940 400 0 0 {name=l34 sig_type=std_logic lab=refn}
C {lab_pin.sym} 980 430 0 0 {name=l35 sig_type=std_logic lab=db}
C {lab_pin.sym} 980 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {half-width dummy: overlap equals the input cgd, cancels kickback} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=xl}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1.5 um2 latch nmos: offset divided by input gain} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M7 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l41 sig_type=std_logic lab=xr}
C {lab_pin.sym} 300 600 0 0 {name=l42 sig_type=std_logic lab=xl}
C {lab_pin.sym} 340 630 0 0 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 340 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1.5 um2 latch nmos: offset divided by input gain} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 600 0 0 {name=l46 sig_type=std_logic lab=xr}
C {lab_pin.sym} 660 630 0 0 {name=l47 sig_type=std_logic lab=xl}
C {lab_pin.sym} 660 600 0 0 {name=l48 sig_type=std_logic lab=vddd}
T {1 um2 latch pmos, low A_VT} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 940 600 0 0 {name=l50 sig_type=std_logic lab=xl}
C {lab_pin.sym} 980 630 0 0 {name=l51 sig_type=std_logic lab=xr}
C {lab_pin.sym} 980 600 0 0 {name=l52 sig_type=std_logic lab=vddd}
T {1 um2 latch pmos, low A_VT} 1000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=vddd}
T {minimum L: precharge within clock low} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 300 800 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 830 0 0 {name=l59 sig_type=std_logic lab=xr}
C {lab_pin.sym} 340 800 0 0 {name=l60 sig_type=std_logic lab=vddd}
T {minimum L: precharge within clock low} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 800 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 830 0 0 {name=l63 sig_type=std_logic lab=da}
C {lab_pin.sym} 660 800 0 0 {name=l64 sig_type=std_logic lab=vddd}
T {minimum L: precharge within clock low} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 940 800 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 830 0 0 {name=l67 sig_type=std_logic lab=db}
C {lab_pin.sym} 980 800 0 0 {name=l68 sig_type=std_logic lab=vddd}
T {minimum L: precharge within clock low} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l69 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 1030 0 0 {name=l71 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1000 0 0 {name=l72 sig_type=std_logic lab=vddd}
T {small nand: sr latch, light load on xl and xr} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 300 1000 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 340 1030 0 0 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 1000 0 0 {name=l76 sig_type=std_logic lab=vddd}
T {small nand: sr latch, light load on xl and xr} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1000 0 0 {name=l78 sig_type=std_logic lab=xl}
C {lab_pin.sym} 660 1030 0 0 {name=l79 sig_type=std_logic lab=sq}
C {lab_pin.sym} 660 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {small nand: sr latch, light load on xl and xr} 680 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l81 sig_type=std_logic lab=sq}
C {lab_pin.sym} 940 1000 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 1030 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
T {small nand: sr latch, light load on xl and xr} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 1230 0 0 {name=l87 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1200 0 0 {name=l88 sig_type=std_logic lab=vddd}
T {small nand: sr latch, light load on xl and xr} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 300 1200 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 1230 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 340 1200 0 0 {name=l92 sig_type=std_logic lab=vddd}
T {small nand: sr latch, light load on xl and xr} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 1200 0 0 {name=l94 sig_type=std_logic lab=xr}
C {lab_pin.sym} 660 1230 0 0 {name=l95 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 660 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {small nand: sr latch, light load on xl and xr} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l97 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 940 1200 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {small nand: sr latch, light load on xl and xr} 1000 1140 0 0 0.2 0.2 {}
