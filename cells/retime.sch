v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=q0}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=q1}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=q2}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=q3}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=q4}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=q5}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=q6}
C {opin.sym} -600 -160 0 0 {name=p9 lab=d0}
C {opin.sym} -600 -130 0 0 {name=p10 lab=d1}
C {opin.sym} -600 -100 0 0 {name=p11 lab=d2}
C {opin.sym} -600 -70 0 0 {name=p12 lab=d3}
C {opin.sym} -600 -40 0 0 {name=p13 lab=d4}
C {opin.sym} -600 -10 0 0 {name=p14 lab=d5}
C {opin.sym} -600 20 0 0 {name=p15 lab=d6}
C {opin.sym} -600 50 0 0 {name=p16 lab=k0p0}
C {opin.sym} -600 80 0 0 {name=p17 lab=k0p1}
C {opin.sym} -600 110 0 0 {name=p18 lab=k0p2}
C {opin.sym} -600 140 0 0 {name=p19 lab=k0p3}
C {opin.sym} -600 170 0 0 {name=p20 lab=k0p4}
C {opin.sym} -600 200 0 0 {name=p21 lab=k0p5}
C {opin.sym} -600 230 0 0 {name=p22 lab=k0p6}
C {opin.sym} -600 260 0 0 {name=p23 lab=k0n0}
C {opin.sym} -600 290 0 0 {name=p24 lab=k0n1}
C {opin.sym} -600 320 0 0 {name=p25 lab=k0n2}
C {opin.sym} -600 350 0 0 {name=p26 lab=k0n3}
C {opin.sym} -600 380 0 0 {name=p27 lab=k0n4}
C {opin.sym} -600 410 0 0 {name=p28 lab=k0n5}
C {opin.sym} -600 440 0 0 {name=p29 lab=k0n6}
C {iopin.sym} -600 470 0 0 {name=p30 lab=refp}
C {iopin.sym} -600 500 0 0 {name=p31 lab=refn}
C {iopin.sym} -600 530 0 0 {name=p32 lab=vddd}
C {iopin.sym} -600 560 0 0 {name=p33 lab=vss}
T {clock buffer, inverting: the register takes the falling edge} -300 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -380 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -410 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -320 -380 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -280 -380 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} -280 -350 0 0 {name=l4 lab=c1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l5 lab=c1}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -280 -300 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -270 0 0 {name=l8 lab=vss}
T {1x} -260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -380 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -410 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} -160 -380 0 0 {name=l10 lab=c1}
C {lab_pin.sym} -120 -380 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} -120 -350 0 0 {name=l12 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -330 0 0 {name=l13 lab=c2}
C {lab_pin.sym} -160 -300 0 0 {name=l14 lab=c1}
C {lab_pin.sym} -120 -300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -120 -270 0 0 {name=l16 lab=vss}
T {2x} -100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -380 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -410 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 0 -380 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 40 -380 0 0 {name=l19 lab=vddd}
C {lab_pin.sym} 40 -350 0 0 {name=l20 lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -300 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -330 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 0 -300 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 40 -300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 40 -270 0 0 {name=l24 lab=vss}
T {6x for 7 bits, 21 gates} 60 -320 0 0 0.2 0.2 {}
T {seven register bits} -300 -200 0 0 0.3 0.3 {}
C {retime_bit.sym} -300 0 0 0 {name=xb0}
C {lab_pin.sym} -380 -100 0 0 {name=l25 lab=ck}
C {lab_pin.sym} -380 -80 0 0 {name=l26 lab=q0}
C {lab_pin.sym} -220 -100 0 0 {name=l27 lab=d0}
C {lab_pin.sym} -220 -80 0 0 {name=l28 lab=k0p0}
C {lab_pin.sym} -220 -60 0 0 {name=l29 lab=k0n0}
C {lab_pin.sym} -380 40 0 0 {name=l30 lab=refp}
C {lab_pin.sym} -380 60 0 0 {name=l31 lab=refn}
C {lab_pin.sym} -380 80 0 0 {name=l32 lab=vddd}
C {lab_pin.sym} -380 100 0 0 {name=l33 lab=vss}
C {retime_bit.sym} -80 0 0 0 {name=xb1}
C {lab_pin.sym} -160 -100 0 0 {name=l34 lab=ck}
C {lab_pin.sym} -160 -80 0 0 {name=l35 lab=q1}
C {lab_pin.sym} 0 -100 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 0 -80 0 0 {name=l37 lab=k0p1}
C {lab_pin.sym} 0 -60 0 0 {name=l38 lab=k0n1}
C {lab_pin.sym} -160 40 0 0 {name=l39 lab=refp}
C {lab_pin.sym} -160 60 0 0 {name=l40 lab=refn}
C {lab_pin.sym} -160 80 0 0 {name=l41 lab=vddd}
C {lab_pin.sym} -160 100 0 0 {name=l42 lab=vss}
C {retime_bit.sym} 140 0 0 0 {name=xb2}
C {lab_pin.sym} 60 -100 0 0 {name=l43 lab=ck}
C {lab_pin.sym} 60 -80 0 0 {name=l44 lab=q2}
C {lab_pin.sym} 220 -100 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 220 -80 0 0 {name=l46 lab=k0p2}
C {lab_pin.sym} 220 -60 0 0 {name=l47 lab=k0n2}
C {lab_pin.sym} 60 40 0 0 {name=l48 lab=refp}
C {lab_pin.sym} 60 60 0 0 {name=l49 lab=refn}
C {lab_pin.sym} 60 80 0 0 {name=l50 lab=vddd}
C {lab_pin.sym} 60 100 0 0 {name=l51 lab=vss}
C {retime_bit.sym} 360 0 0 0 {name=xb3}
C {lab_pin.sym} 280 -100 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 280 -80 0 0 {name=l53 lab=q3}
C {lab_pin.sym} 440 -100 0 0 {name=l54 lab=d3}
C {lab_pin.sym} 440 -80 0 0 {name=l55 lab=k0p3}
C {lab_pin.sym} 440 -60 0 0 {name=l56 lab=k0n3}
C {lab_pin.sym} 280 40 0 0 {name=l57 lab=refp}
C {lab_pin.sym} 280 60 0 0 {name=l58 lab=refn}
C {lab_pin.sym} 280 80 0 0 {name=l59 lab=vddd}
C {lab_pin.sym} 280 100 0 0 {name=l60 lab=vss}
C {retime_bit.sym} 580 0 0 0 {name=xb4}
C {lab_pin.sym} 500 -100 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 500 -80 0 0 {name=l62 lab=q4}
C {lab_pin.sym} 660 -100 0 0 {name=l63 lab=d4}
C {lab_pin.sym} 660 -80 0 0 {name=l64 lab=k0p4}
C {lab_pin.sym} 660 -60 0 0 {name=l65 lab=k0n4}
C {lab_pin.sym} 500 40 0 0 {name=l66 lab=refp}
C {lab_pin.sym} 500 60 0 0 {name=l67 lab=refn}
C {lab_pin.sym} 500 80 0 0 {name=l68 lab=vddd}
C {lab_pin.sym} 500 100 0 0 {name=l69 lab=vss}
C {retime_bit.sym} 800 0 0 0 {name=xb5}
C {lab_pin.sym} 720 -100 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 720 -80 0 0 {name=l71 lab=q5}
C {lab_pin.sym} 880 -100 0 0 {name=l72 lab=d5}
C {lab_pin.sym} 880 -80 0 0 {name=l73 lab=k0p5}
C {lab_pin.sym} 880 -60 0 0 {name=l74 lab=k0n5}
C {lab_pin.sym} 720 40 0 0 {name=l75 lab=refp}
C {lab_pin.sym} 720 60 0 0 {name=l76 lab=refn}
C {lab_pin.sym} 720 80 0 0 {name=l77 lab=vddd}
C {lab_pin.sym} 720 100 0 0 {name=l78 lab=vss}
C {retime_bit.sym} 1020 0 0 0 {name=xb6}
C {lab_pin.sym} 940 -100 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 940 -80 0 0 {name=l80 lab=q6}
C {lab_pin.sym} 1100 -100 0 0 {name=l81 lab=d6}
C {lab_pin.sym} 1100 -80 0 0 {name=l82 lab=k0p6}
C {lab_pin.sym} 1100 -60 0 0 {name=l83 lab=k0n6}
C {lab_pin.sym} 940 40 0 0 {name=l84 lab=refp}
C {lab_pin.sym} 940 60 0 0 {name=l85 lab=refn}
C {lab_pin.sym} 940 80 0 0 {name=l86 lab=vddd}
C {lab_pin.sym} 940 100 0 0 {name=l87 lab=vss}
C {capa.sym} 200 -300 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l88 lab=ck}
C {lab_pin.sym} 200 -270 0 0 {name=l89 lab=vss}
T {wire estimate, clock line along 7 bits} 230 -320 0 0 0.2 0.2 {}
