v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -290 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -230 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=ib}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=vss}
T {bias} 0 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 -200 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {diode for ib, L = 2 um like every nmos mirror} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=M2 l=2u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 340 -200 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 380 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l8 lab=vss}
T {30x ib: 150 uA per input device} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -200 0 0 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l9 lab=na}
C {lab_pin.sym} 700 -200 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 740 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 -200 0 0 {name=l12 lab=vss}
T {5x ib: small sink keeps its gm off the input} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 1060 -200 0 1 {name=l14 lab=ib}
C {lab_pin.sym} 1100 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 -200 0 0 {name=l16 lab=vss}
T {5x ib: small sink keeps its gm off the input} 1120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 0 0 {name=M5 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l17 lab=ctail}
C {lab_pin.sym} 1420 -200 0 1 {name=l18 lab=ib}
C {lab_pin.sym} 1460 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1460 -200 0 0 {name=l20 lab=vss}
T {5x ib for the cm amplifier} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1780 -200 0 1 {name=l22 lab=ib}
C {lab_pin.sym} 1820 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l24 lab=vss}
T {1x ib into the pmos bias diodes} 1840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} -20 60 0 1 {name=l26 lab=ib}
C {lab_pin.sym} 20 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l28 lab=vss}
T {1x ib into the pmos bias diodes} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 90 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 340 60 0 1 {name=l30 lab=vbp}
C {lab_pin.sym} 380 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 380 60 0 0 {name=l32 lab=vdd}
T {sets vbp at the density of the output sources} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 90 0 0 {name=l33 lab=vbpc}
C {lab_pin.sym} 700 60 0 1 {name=l34 lab=vbpc}
C {lab_pin.sym} 740 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 60 0 0 {name=l36 lab=vdd}
T {w/l = 1/2: fold node about 0.4 V under vdd} 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 60 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 90 0 0 {name=l37 lab=vbnc}
C {lab_pin.sym} 1060 60 0 1 {name=l38 lab=vbp}
C {lab_pin.sym} 1100 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 60 0 0 {name=l40 lab=vdd}
T {1x ib copy for vbnc} 1120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l41 lab=vbnc}
C {lab_pin.sym} 1420 60 0 1 {name=l42 lab=vbnc}
C {lab_pin.sym} 1460 90 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1460 60 0 0 {name=l44 lab=vss}
T {w/l = 1/2: keeps the sinks out of triode} 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M30 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l139 lab=nf}
C {lab_pin.sym} 1780 60 0 1 {name=l140 lab=ib}
C {lab_pin.sym} 1820 90 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1820 60 0 0 {name=l142 lab=vss}
T {2.5x ib in 5 um fingers, tracks the tail} 1840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 60 0 0 {name=M31 l=2u w=13.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 90 0 0 {name=l143 lab=vbf}
C {lab_pin.sym} 2140 60 0 1 {name=l144 lab=vbf}
C {lab_pin.sym} 2180 30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2180 60 0 0 {name=l146 lab=vdd}
T {fold source diode, 1:6.8 into M14} 2200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 60 0 0 {name=M32 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l147 lab=vbf}
C {lab_pin.sym} 2500 60 0 1 {name=l148 lab=vbnc}
C {lab_pin.sym} 2540 90 0 0 {name=l149 lab=nf}
C {lab_pin.sym} 2540 60 0 0 {name=l150 lab=vss}
T {sink cascode density: M30 at the sinks' vds} 2560 0 0 0 0.2 0.2 {}
T {input pair and folded cascode} 0 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M12 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l45 lab=fa}
C {lab_pin.sym} -20 320 0 1 {name=l46 lab=inp}
C {lab_pin.sym} 20 350 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l48 lab=vss}
T {128 um2 at gm/id 17: 7.7 nV/rtHz opamp, long L: low vth at 0.6 V} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M13 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l49 lab=fb}
C {lab_pin.sym} 340 320 0 1 {name=l50 lab=inn}
C {lab_pin.sym} 380 350 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 380 320 0 0 {name=l52 lab=vss}
T {128 um2 at gm/id 17: 7.7 nV/rtHz opamp, long L: low vth at 0.6 V} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M14 l=2u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l53 lab=fa}
C {lab_pin.sym} 700 320 0 1 {name=l54 lab=vbf}
C {lab_pin.sym} 740 290 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 740 320 0 0 {name=l56 lab=vdd}
T {fixed fold share, L = 2 um: gm/id 6 and 180 um2 for flicker} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=M15 l=2u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 1060 320 0 1 {name=l58 lab=vbf}
C {lab_pin.sym} 1100 290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1100 320 0 0 {name=l60 lab=vdd}
T {fixed fold share, L = 2 um: gm/id 6 and 180 um2 for flicker} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=M28 l=1u w=15.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 350 0 0 {name=l61 lab=fa}
C {lab_pin.sym} 1420 320 0 1 {name=l62 lab=cmfb}
C {lab_pin.sym} 1460 290 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1460 320 0 0 {name=l64 lab=vdd}
T {40 uA cm share, L = 1 um for flicker} 1480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=M29 l=1u w=15.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l65 lab=fb}
C {lab_pin.sym} 1780 320 0 1 {name=l66 lab=cmfb}
C {lab_pin.sym} 1820 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 320 0 0 {name=l68 lab=vdd}
T {40 uA cm share, L = 1 um for flicker} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=M16 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l69 lab=o1a}
C {lab_pin.sym} -20 580 0 1 {name=l70 lab=vbpc}
C {lab_pin.sym} 20 550 0 0 {name=l71 lab=fa}
C {lab_pin.sym} 20 580 0 0 {name=l72 lab=vdd}
T {50 uA cascode, L = 0.5 um: low impedance at the fold node} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 580 0 0 {name=M17 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 0 {name=l73 lab=o1b}
C {lab_pin.sym} 340 580 0 1 {name=l74 lab=vbpc}
C {lab_pin.sym} 380 550 0 0 {name=l75 lab=fb}
C {lab_pin.sym} 380 580 0 0 {name=l76 lab=vdd}
T {50 uA cascode, L = 0.5 um: low impedance at the fold node} 400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 580 0 0 {name=M18 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l77 lab=o1a}
C {lab_pin.sym} 700 580 0 1 {name=l78 lab=vbnc}
C {lab_pin.sym} 740 610 0 0 {name=l79 lab=na}
C {lab_pin.sym} 740 580 0 0 {name=l80 lab=vss}
T {50 uA cascode at the sink density: headroom at 1.08 V} 760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 580 0 0 {name=M19 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 0 {name=l81 lab=o1b}
C {lab_pin.sym} 1060 580 0 1 {name=l82 lab=vbnc}
C {lab_pin.sym} 1100 610 0 0 {name=l83 lab=nb}
C {lab_pin.sym} 1100 580 0 0 {name=l84 lab=vss}
T {50 uA cascode at the sink density: headroom at 1.08 V} 1120 520 0 0 0.2 0.2 {}
T {output stage and compensation} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M20 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l85 lab=outp}
C {lab_pin.sym} -20 840 0 1 {name=l86 lab=o1a}
C {lab_pin.sym} 20 870 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l88 lab=vss}
T {short L for gm into the 1.6 kohm load} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 840 0 0 {name=M21 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 340 840 0 1 {name=l90 lab=o1b}
C {lab_pin.sym} 380 870 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 380 840 0 0 {name=l92 lab=vss}
T {short L for gm into the 1.6 kohm load} 400 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 840 0 0 {name=M22 l=0.5u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 700 840 0 1 {name=l94 lab=vbp}
C {lab_pin.sym} 740 810 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 740 840 0 0 {name=l96 lab=vdd}
T {vbp copy, 330 uA per side} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 840 0 0 {name=M23 l=0.5u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 1060 840 0 1 {name=l98 lab=vbp}
C {lab_pin.sym} 1100 810 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1100 840 0 0 {name=l100 lab=vdd}
T {vbp copy, 330 uA per side} 1120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 840 0 0 {name=R1 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 810 0 0 {name=l101 lab=o1a}
C {lab_pin.sym} 1440 870 0 0 {name=l102 lab=za}
T {1.36 kohm: lhp zero near the output pole} 1480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=R2 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 0 {name=l103 lab=o1b}
C {lab_pin.sym} 1800 870 0 0 {name=l104 lab=zb}
T {1.36 kohm: lhp zero near the output pole} 1840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l105 lab=za}
C {lab_pin.sym} 0 1130 0 0 {name=l106 lab=outp}
T {0.86 pF: pm above 65 deg at every corner} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1100 0 0 {name=C2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l107 lab=zb}
C {lab_pin.sym} 360 1130 0 0 {name=l108 lab=outn}
T {0.86 pF: pm above 65 deg at every corner} 400 1040 0 0 0.2 0.2 {}
T {common-mode feedback} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=R3 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1330 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 0 1390 0 0 {name=l110 lab=cm}
T {40 kohm sense, light against the load} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1360 0 0 {name=R4 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1330 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 360 1390 0 0 {name=l112 lab=cm}
T {40 kohm sense, light against the load} 400 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1360 0 0 {name=C3 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l113 lab=cm}
C {lab_pin.sym} 720 1390 0 0 {name=l114 lab=outp}
T {bypasses the sense above the cm ugf} 760 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1360 0 0 {name=C4 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1330 0 0 {name=l115 lab=cm}
C {lab_pin.sym} 1080 1390 0 0 {name=l116 lab=outn}
T {bypasses the sense above the cm ugf} 1120 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1360 0 0 {name=M24 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l117 lab=cmfb}
C {lab_pin.sym} 1420 1360 0 1 {name=l118 lab=cm}
C {lab_pin.sym} 1460 1390 0 0 {name=l119 lab=ctail}
C {lab_pin.sym} 1460 1360 0 0 {name=l120 lab=vss}
T {12 um pair: cm output within 20 mV over corners} 1480 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1360 0 0 {name=M25 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l121 lab=cmr}
C {lab_pin.sym} 1780 1360 0 1 {name=l122 lab=vcm}
C {lab_pin.sym} 1820 1390 0 0 {name=l123 lab=ctail}
C {lab_pin.sym} 1820 1360 0 0 {name=l124 lab=vss}
T {12 um pair: cm output within 20 mV over corners} 1840 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=M26 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l125 lab=cmfb}
C {lab_pin.sym} -20 1620 0 1 {name=l126 lab=cmfb}
C {lab_pin.sym} 20 1590 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1620 0 0 {name=l128 lab=vdd}
T {1:1.55 into the cm share, L to match it} 40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1620 0 0 {name=M27 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1650 0 0 {name=l129 lab=cmr}
C {lab_pin.sym} 340 1620 0 1 {name=l130 lab=cmr}
C {lab_pin.sym} 380 1590 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 380 1620 0 0 {name=l132 lab=vdd}
T {1:1.55 into the cm share, L to match it} 400 1560 0 0 0.2 0.2 {}
T {bias decoupling} 0 1770 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1880 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1850 0 0 {name=l133 lab=vbp}
C {lab_pin.sym} 0 1910 0 0 {name=l134 lab=vdd}
T {holds vbp against output coupling} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1880 0 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1850 0 0 {name=l135 lab=vbpc}
C {lab_pin.sym} 360 1910 0 0 {name=l136 lab=vdd}
T {holds the cascode gate in common mode} 400 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1880 0 0 {name=C7 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1850 0 0 {name=l137 lab=vbnc}
C {lab_pin.sym} 720 1910 0 0 {name=l138 lab=vss}
T {holds the cascode gate in common mode} 760 1820 0 0 0.2 0.2 {}
