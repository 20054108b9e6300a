v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1920 -480 1460 -480 {lab=vdd}
N -1920 480 1460 480 {lab=vss}
N -1800 380 -1800 410 {lab=vss}
N -1800 410 -1800 480 {lab=vss}
N -1920 300 -1840 300 {lab=ib}
N -1840 300 -1800 300 {lab=ib}
N -1800 300 -1800 350 {lab=ib}
N -1840 380 -1840 300 {lab=ib}
N -1680 -380 -1680 -410 {lab=vdd}
N -1680 -410 -1680 -480 {lab=vdd}
N -1680 380 -1680 410 {lab=vss}
N -1680 410 -1680 480 {lab=vss}
N -1680 -350 -1680 -300 {lab=vbp}
N -1680 -300 -1680 -240 {lab=vbp}
N -1680 -240 -1680 -100 {lab=vbp}
N -1680 -100 -1680 350 {lab=vbp}
N -1720 -380 -1720 -300 {lab=vbp}
N -1720 -300 -1680 -300 {lab=vbp}
N -1620 -420 -1620 -480 {lab=vdd}
N -1620 -360 -1620 -240 {lab=vbp}
N -1620 -240 -1680 -240 {lab=vbp}
N -1500 -450 -1500 -480 {lab=vdd}
N -1500 -390 -1500 -330 {lab=vbr}
N -1500 -300 -1480 -300 {lab=vdd}
N -1500 380 -1500 410 {lab=vss}
N -1500 410 -1500 480 {lab=vss}
N -1500 -270 -1500 -220 {lab=vbpc}
N -1500 -220 -1500 -160 {lab=vbpc}
N -1500 -160 -1500 -60 {lab=vbpc}
N -1500 -60 -1500 350 {lab=vbpc}
N -1540 -300 -1540 -220 {lab=vbpc}
N -1540 -220 -1500 -220 {lab=vbpc}
N -1420 -450 -1420 -480 {lab=vdd}
N -1420 -390 -1420 -160 {lab=vbpc}
N -1420 -160 -1500 -160 {lab=vbpc}
N -1340 -380 -1340 -410 {lab=vdd}
N -1340 -410 -1340 -480 {lab=vdd}
N -1340 280 -1320 280 {lab=vss}
N -1160 280 -1180 280 {lab=vss}
N -1340 380 -1340 410 {lab=vss}
N -1340 410 -1340 480 {lab=vss}
N -1340 -350 -1340 -300 {lab=vbf}
N -1340 -300 -1340 -120 {lab=vbf}
N -1340 -120 -1340 0 {lab=vbf}
N -1340 0 -1340 230 {lab=vbf}
N -1340 230 -1340 250 {lab=vbf}
N -1340 230 -1160 230 {lab=vbf}
N -1160 230 -1160 250 {lab=vbf}
N -1380 -380 -1380 -300 {lab=vbf}
N -1380 -300 -1340 -300 {lab=vbf}
N -1340 310 -1340 330 {lab=nf}
N -1340 330 -1340 350 {lab=nf}
N -1340 330 -1160 330 {lab=nf}
N -1160 330 -1160 310 {lab=nf}
N -1280 -450 -1280 -480 {lab=vdd}
N -1280 -390 -1280 -120 {lab=vbf}
N -1280 -120 -1340 -120 {lab=vbf}
N -980 200 -960 200 {lab=vss}
N -860 200 -840 200 {lab=vss}
N -1260 200 -1020 200 {lab=inp}
N -920 380 -920 410 {lab=vss}
N -920 410 -920 480 {lab=vss}
N -980 230 -980 290 {lab=tail}
N -980 290 -920 290 {lab=tail}
N -920 290 -860 290 {lab=tail}
N -860 290 -860 230 {lab=tail}
N -920 290 -920 350 {lab=tail}
N -760 -380 -760 -410 {lab=vdd}
N -760 -410 -760 -480 {lab=vdd}
N -640 -380 -640 -410 {lab=vdd}
N -640 -410 -640 -480 {lab=vdd}
N -700 -160 -680 -160 {lab=vdd}
N -700 380 -700 410 {lab=vss}
N -700 410 -700 480 {lab=vss}
N -760 -350 -760 -300 {lab=fp}
N -640 -350 -640 -300 {lab=fp}
N -980 -300 -760 -300 {lab=fp}
N -760 -300 -700 -300 {lab=fp}
N -700 -300 -640 -300 {lab=fp}
N -980 170 -980 -300 {lab=fp}
N -700 -190 -700 -300 {lab=fp}
N -700 -130 -700 0 {lab=gp}
N -700 0 -700 350 {lab=gp}
N -500 -380 -500 -410 {lab=vdd}
N -500 -410 -500 -480 {lab=vdd}
N -380 -380 -380 -410 {lab=vdd}
N -380 -410 -380 -480 {lab=vdd}
N -440 -160 -420 -160 {lab=vdd}
N -440 380 -440 410 {lab=vss}
N -440 410 -440 480 {lab=vss}
N -500 -350 -500 -250 {lab=fn}
N -380 -350 -380 -250 {lab=fn}
N -860 -250 -500 -250 {lab=fn}
N -500 -250 -440 -250 {lab=fn}
N -440 -250 -380 -250 {lab=fn}
N -860 170 -860 -250 {lab=fn}
N -440 -190 -440 -250 {lab=fn}
N -440 -130 -440 60 {lab=gn}
N -440 60 -440 350 {lab=gn}
N -160 -380 -160 -410 {lab=vdd}
N -160 -410 -160 -480 {lab=vdd}
N -160 380 -160 410 {lab=vss}
N -160 410 -160 480 {lab=vss}
N -700 0 -280 0 {lab=gp}
N -280 0 -220 0 {lab=gp}
N -220 0 -220 380 {lab=gp}
N -220 380 -200 380 {lab=gp}
N -280 90 -280 0 {lab=gp}
N -280 150 -280 190 {lab=zp}
N -280 250 -280 300 {lab=outp}
N -280 300 -160 300 {lab=outp}
N -160 -350 -160 -20 {lab=outp}
N -160 -20 -160 300 {lab=outp}
N -160 300 -160 350 {lab=outp}
N 100 -380 100 -410 {lab=vdd}
N 100 -410 100 -480 {lab=vdd}
N 100 380 100 410 {lab=vss}
N 100 410 100 480 {lab=vss}
N -440 60 -20 60 {lab=gn}
N -20 60 40 60 {lab=gn}
N 40 60 40 380 {lab=gn}
N 40 380 60 380 {lab=gn}
N -20 130 -20 60 {lab=gn}
N -20 190 -20 230 {lab=zn}
N -20 290 -20 340 {lab=outn}
N -20 340 100 340 {lab=outn}
N 100 -350 100 60 {lab=outn}
N 100 60 100 340 {lab=outn}
N 100 340 100 350 {lab=outn}
N -160 -20 560 -20 {lab=outp}
N 100 60 560 60 {lab=outn}
N 780 200 800 200 {lab=vss}
N 980 200 960 200 {lab=vss}
N 690 200 740 200 {lab=cm}
N 880 380 880 410 {lab=vss}
N 880 410 880 480 {lab=vss}
N 780 230 780 290 {lab=ctail}
N 780 290 880 290 {lab=ctail}
N 880 290 980 290 {lab=ctail}
N 980 290 980 230 {lab=ctail}
N 880 290 880 350 {lab=ctail}
N 780 -380 780 -410 {lab=vdd}
N 780 -410 780 -480 {lab=vdd}
N 980 -380 980 -410 {lab=vdd}
N 980 -410 980 -480 {lab=vdd}
N 780 -350 780 -300 {lab=cmfb}
N 780 -300 780 -240 {lab=cmfb}
N 780 -240 780 170 {lab=cmfb}
N 740 -380 740 -300 {lab=cmfb}
N 740 -300 780 -300 {lab=cmfb}
N 780 -240 700 -240 {lab=cmfb}
N 980 -350 980 -300 {lab=cmr}
N 980 -300 980 170 {lab=cmr}
N 1020 -380 1020 -300 {lab=cmr}
N 1020 -300 980 -300 {lab=cmr}
C {ipin.sym} -1260 200 0 0 {name=p1 lab=inp}
C {ipin.sym} -1260 100 0 0 {name=p2 lab=inn}
C {opin.sym} 560 -20 0 0 {name=p3 lab=outp}
C {opin.sym} 560 60 0 0 {name=p4 lab=outn}
C {ipin.sym} 690 200 0 0 {name=p9 lab=cm}
C {ipin.sym} -1920 20 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1920 300 0 0 {name=p6 lab=ib}
C {iopin.sym} -1920 -480 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1920 480 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1820 380 0 0 {name=M21 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -380 0 0 {name=M23 l=0.5u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 380 0 0 {name=M22 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1720 380 0 0 {name=l9 sig_type=std_logic lab=ib}
C {sg13g2_pr/cap_cmim.sym} -1620 -390 2 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -1680 -100 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} -1500 -420 0 0 {name=R5 w=0.5u l=72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -300 0 0 {name=M25 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -1500 -390 0 0 {name=l11 sig_type=std_logic lab=vbr}
C {lab_pin.sym} -1480 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 380 0 0 {name=M24 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 380 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_wire.sym} -1500 -60 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/cap_cmim.sym} -1420 -420 2 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -380 0 0 {name=M28 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 280 0 0 {name=M27 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 280 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 280 0 0 {name=l16 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 280 0 1 {name=M29 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 280 0 1 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} -1180 280 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 380 0 0 {name=M26 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 380 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_wire.sym} -1340 0 0 0 {name=l18 sig_type=std_logic lab=vbf}
C {lab_wire.sym} -1340 350 0 0 {name=l19 sig_type=std_logic lab=nf}
C {sg13g2_pr/cap_cmim.sym} -1280 -420 2 0 {name=C7 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 200 0 0 {name=M1 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 200 0 0 {name=M2 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -960 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 380 0 0 {name=M3 l=2u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -960 380 0 0 {name=l23 sig_type=std_logic lab=ib}
C {lab_wire.sym} -920 290 0 0 {name=l24 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -380 0 0 {name=M4 l=2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -380 0 0 {name=l25 sig_type=std_logic lab=vbf}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -380 0 0 {name=M6 l=0.5u w=17.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -380 0 0 {name=l26 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -160 0 0 {name=M8 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -160 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 -160 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 380 0 0 {name=M10 l=2u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 380 0 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_wire.sym} -760 -300 0 0 {name=l30 sig_type=std_logic lab=fp}
C {lab_wire.sym} -700 0 0 0 {name=l31 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -380 0 0 {name=M5 l=2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -380 0 0 {name=l32 sig_type=std_logic lab=vbf}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -380 0 0 {name=M7 l=0.5u w=17.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -380 0 0 {name=l33 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -160 0 0 {name=M9 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -160 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -160 0 0 {name=l35 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 380 0 0 {name=M11 l=2u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 380 0 0 {name=l36 sig_type=std_logic lab=ib}
C {lab_wire.sym} -500 -250 0 0 {name=l37 sig_type=std_logic lab=fn}
C {lab_wire.sym} -440 60 0 0 {name=l38 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -380 0 0 {name=M14 l=0.5u w=82.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -380 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 380 0 0 {name=M12 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -280 120 0 0 {name=R1 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -280 220 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_wire.sym} -280 150 0 0 {name=l40 sig_type=std_logic lab=zp}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -380 0 0 {name=M15 l=0.5u w=82.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -380 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 380 0 0 {name=M13 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -20 160 0 0 {name=R2 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -20 260 0 0 {name=C2 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_wire.sym} -20 190 0 0 {name=l42 sig_type=std_logic lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=M16 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 1 {name=M17 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l46 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 380 0 0 {name=M18 l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 380 0 0 {name=l47 sig_type=std_logic lab=ib}
C {lab_wire.sym} 880 290 0 0 {name=l48 sig_type=std_logic lab=ctail}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -380 0 0 {name=M19 l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 1 {name=M20 l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -240 0 0 {name=l49 sig_type=std_logic lab=cmfb}
C {lab_wire.sym} 980 -300 0 0 {name=l50 sig_type=std_logic lab=cmr}
T {M21: ib diode, the nmos reference} -1794 416 0 0 0.2 0.2 {}
T {M23: M14's density and finger} -1674 -456 0 0 0.2 0.2 {}
T {M22: 2 units into M23} -1674 416 0 0 0.2 0.2 {}
T {C5: vbp bypass} -1606 -360 0 0 0.2 0.2 {}
T {R5: I R = 0.3 V is M4's Vds} -1486 -426 0 0 0.2 0.2 {}
T {M25: M8's density} -1494 -376 0 0 0.2 0.2 {}
T {M24: 1 unit into R5 and M25} -1494 416 0 0 0.2 0.2 {}
T {C6: vbpc bypass} -1406 -390 0 0 0.2 0.2 {}
T {M28: vbf diode, M4's finger} -1334 -456 0 0 0.2 0.2 {}
T {M27, M29: input replica} -1110 312 0 0 0.2 0.2 {}
T {so that M4 tracks M3} -1110 332 0 0 0.2 0.2 {}
T {M26: 2 units for M4, M5} -1334 442 0 0 0.2 0.2 {}
T {C7: vbf bypass} -1266 -390 0 0 0.2 0.2 {}
T {bias: every nmos mirror at L = 2 um, 8 um fingers, 1.25 uA/um} -1860 -560 0 0 0.3 0.3 {}
T {fold: the fixed share is about 2.5 times the sink current, so the common-mode} -800 -560 0 0 0.3 0.3 {}
T {share and the error pair's balance track the tail over corners} -800 -530 0 0 0.3 0.3 {}
T {M1: opamp1's density: tail headroom} -1240 146 0 0 0.2 0.2 {}
T {M2: as M1} -910 262 0 0 0.2 0.2 {}
T {M3: tail: 100 mV at slow_cold} -914 416 0 0 0.2 0.2 {}
T {M4: fixed share, gm/I 10: noise} -754 -456 0 0 0.2 0.2 {}
T {M6: cm share, 1.75 x M19; short: cmfb pole} -634 -430 0 0 0.2 0.2 {}
T {M8: 1.25 uA/um} -694 -236 0 0 0.2 0.2 {}
T {M10: no room for a cascode} -694 416 0 0 0.2 0.2 {}
T {M5: as M4} -494 -456 0 0 0.2 0.2 {}
T {M7: as M6} -374 -430 0 0 0.2 0.2 {}
T {M9: as M8} -434 -236 0 0 0.2 0.2 {}
T {M11: as M10} -434 416 0 0 0.2 0.2 {}
T {M14: M23's finger} -154 -456 0 0 0.2 0.2 {}
T {M12: L = 0.2 um for speed} -154 416 0 0 0.2 0.2 {}
T {R1: zero above crossover} -266 114 0 0 0.2 0.2 {}
T {C1: 60 deg in the integrator} -266 214 0 0 0.2 0.2 {}
T {M15: as M14} 106 -456 0 0 0.2 0.2 {}
T {M13: as M12} 106 416 0 0 0.2 0.2 {}
T {R2: as R1} -6 154 0 0 0.2 0.2 {}
T {C2: as C1} -6 254 0 0 0.2 0.2 {}
T {M16: gm/I 18} 786 262 0 0 0.2 0.2 {}
T {M17: as M16} 850 236 0 0 0.2 0.2 {}
T {M18: 6 units} 886 442 0 0 0.2 0.2 {}
T {M19: cmfb diode for M6, M7} 786 -430 0 0 0.2 0.2 {}
T {M20: as M19} 850 -456 0 0 0.2 0.2 {}
T {opamp2: folded cascode, nmos input, Miller second stage, common-mode sense from outside (cm)} -1000 -640 0 0 0.4 0.4 {}
