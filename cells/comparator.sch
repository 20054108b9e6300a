v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 -310 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -290 0 0 {name=p2 lab=inn}
C {ipin.sym} -520 -270 0 0 {name=p3 lab=refp}
C {ipin.sym} -520 -250 0 0 {name=p4 lab=refn}
C {ipin.sym} -520 -50 0 0 {name=p5 lab=clk}
C {opin.sym} 5720 170 0 0 {name=p6 lab=q}
C {ipin.sym} -520 -230 0 0 {name=p7 lab=nb}
C {iopin.sym} -520 -510 0 0 {name=p8 lab=vdd}
C {iopin.sym} -520 190 0 0 {name=p9 lab=vddd}
C {iopin.sym} -520 510 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 370 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {signal pair: 16 um2 for offset, L 1 um for speed} 110 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 390 370 0 0 {name=Rd1 w=2e-6 l=27.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.65 kOhm degeneration half: linear to 1.5x the outer tap} 370 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 370 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {signal pair, n side} 630 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 910 370 0 0 {name=Rd2 w=2e-6 l=27.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration half, n side} 890 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 370 0 0 {name=Mt1 l=2u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {own 45 uA tail of the signal pair} 1150 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 370 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, equal to the signal pair} 1410 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1690 370 0 0 {name=Rd3 w=2e-6 l=27.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration half} 1670 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 370 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, n side} 1930 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2210 370 0 0 {name=Rd4 w=2e-6 l=27.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration half} 2190 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2470 370 0 0 {name=Mt2 l=2u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {own 45 uA tail of the reference pair} 2450 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=Ro1 w=2e-6 l=53.909e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 kOhm load: 0.35 V drop, stage pole} -20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -370 0 0 {name=Ro2 w=2e-6 l=53.909e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, n side} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 370 0 0 {name=Ml0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch tail, clocked} 2710 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 370 0 0 {name=Ml1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch input pair: 4 um2, its gate charge shares with the stage output} 2970 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 370 0 0 {name=Ml2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch input pair} 3230 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -370 0 0 {name=Mr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -370 0 0 {name=Mr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 760 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3510 370 0 0 {name=Ml3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration nmos} 3490 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3770 370 0 0 {name=Ml4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration nmos} 3750 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -370 0 0 {name=Ml5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration pmos} 1020 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -370 0 0 {name=Ml6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration pmos} 1280 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -370 0 0 {name=Mr3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -370 0 0 {name=Mr4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -370 0 0 {name=Mi1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer: the latch nodes see a load that does not hang on q} 2060 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4030 370 0 0 {name=Mi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer} 4010 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -370 0 0 {name=Mi3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer} 2320 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4290 370 0 0 {name=Mi4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer} 4270 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -370 0 0 {name=Ms1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nor sr latch: q = nor(sr, qb)} 2580 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -370 0 0 {name=Ms2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nor sr latch} 2840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 370 0 0 {name=Ms3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor sr latch} 4530 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4810 370 0 0 {name=Ms4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor sr latch} 4790 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -370 0 0 {name=Ms5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qb = nor(sl, q)} 3100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -370 0 0 {name=Ms6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nor sr latch} 3360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5070 370 0 0 {name=Ms7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor sr latch} 5050 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5330 370 0 0 {name=Ms8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor sr latch} 5310 420 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -210 0 0 {name=l1 sig_type=std_logic lab=s1}
C {lab_wire.sym} 720 -190 0 0 {name=l2 sig_type=std_logic lab=s2}
C {lab_wire.sym} 460 -170 0 0 {name=l3 sig_type=std_logic lab=ts}
C {lab_wire.sym} 1500 -150 0 0 {name=l4 sig_type=std_logic lab=s3}
C {lab_wire.sym} 2020 -130 0 0 {name=l5 sig_type=std_logic lab=s4}
C {lab_wire.sym} 1760 -110 0 0 {name=l6 sig_type=std_logic lab=tr}
C {lab_wire.sym} 0 -90 0 0 {name=l7 sig_type=std_logic lab=lp}
C {lab_wire.sym} 150 -70 0 0 {name=l8 sig_type=std_logic lab=ln}
C {lab_wire.sym} 2750 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_wire.sym} 540 -10 0 0 {name=l10 sig_type=std_logic lab=da}
C {lab_wire.sym} 800 10 0 0 {name=l11 sig_type=std_logic lab=db}
C {lab_wire.sym} 1060 30 0 0 {name=l12 sig_type=std_logic lab=xl}
C {lab_wire.sym} 1020 50 0 0 {name=l13 sig_type=std_logic lab=xr}
C {lab_wire.sym} 2100 70 0 0 {name=l14 sig_type=std_logic lab=sl}
C {lab_wire.sym} 2360 90 0 0 {name=l15 sig_type=std_logic lab=sr}
C {lab_wire.sym} 2620 110 0 0 {name=l16 sig_type=std_logic lab=nq}
C {lab_wire.sym} 3140 130 0 0 {name=l17 sig_type=std_logic lab=nqb}
C {lab_wire.sym} 2840 150 0 0 {name=l18 sig_type=std_logic lab=qb}
N 150 340 150 -70 {lab=ln}
N 110 370 110 -310 {lab=inp}
N 150 400 150 420 {lab=s1}
N 150 420 200 420 {lab=s1}
N 200 420 200 -210 {lab=s1}
N 150 370 170 370 {lab=vss}
N 170 370 170 510 {lab=vss}
N 390 340 390 -210 {lab=s1}
N 390 400 390 420 {lab=ts}
N 390 420 460 420 {lab=ts}
N 460 420 460 -170 {lab=ts}
N 670 340 670 -90 {lab=lp}
N 630 370 630 -290 {lab=inn}
N 670 400 670 420 {lab=s2}
N 670 420 720 420 {lab=s2}
N 720 420 720 -190 {lab=s2}
N 670 370 690 370 {lab=vss}
N 690 370 690 510 {lab=vss}
N 910 340 910 -190 {lab=s2}
N 910 400 910 420 {lab=ts}
N 910 420 980 420 {lab=ts}
N 980 420 980 -170 {lab=ts}
N 1190 340 1190 -170 {lab=ts}
N 1150 370 1150 -230 {lab=nb}
N 1190 400 1190 510 {lab=vss}
N 1190 370 1190 400 {lab=vss}
N 1450 340 1450 -90 {lab=lp}
N 1410 370 1410 -270 {lab=refp}
N 1450 400 1450 420 {lab=s3}
N 1450 420 1500 420 {lab=s3}
N 1500 420 1500 -150 {lab=s3}
N 1450 370 1470 370 {lab=vss}
N 1470 370 1470 510 {lab=vss}
N 1690 340 1690 -150 {lab=s3}
N 1690 400 1690 420 {lab=tr}
N 1690 420 1760 420 {lab=tr}
N 1760 420 1760 -110 {lab=tr}
N 1970 340 1970 -70 {lab=ln}
N 1930 370 1930 -250 {lab=refn}
N 1970 400 1970 420 {lab=s4}
N 1970 420 2020 420 {lab=s4}
N 2020 420 2020 -130 {lab=s4}
N 1970 370 1990 370 {lab=vss}
N 1990 370 1990 510 {lab=vss}
N 2210 340 2210 -130 {lab=s4}
N 2210 400 2210 420 {lab=tr}
N 2210 420 2280 420 {lab=tr}
N 2280 420 2280 -110 {lab=tr}
N 2490 340 2490 -110 {lab=tr}
N 2450 370 2450 -230 {lab=nb}
N 2490 400 2490 510 {lab=vss}
N 2490 370 2490 400 {lab=vss}
N 0 -400 0 -510 {lab=vdd}
N 0 -340 0 -90 {lab=lp}
N 260 -400 260 -510 {lab=vdd}
N 260 -340 260 -70 {lab=ln}
N 2750 340 2750 -30 {lab=tail}
N 2710 370 2710 -50 {lab=clk}
N 2750 400 2750 510 {lab=vss}
N 2750 370 2750 400 {lab=vss}
N 3010 340 3010 -10 {lab=da}
N 2970 370 2970 -90 {lab=lp}
N 3010 400 3010 420 {lab=tail}
N 3010 420 3060 420 {lab=tail}
N 3060 420 3060 -30 {lab=tail}
N 3010 370 3030 370 {lab=vss}
N 3030 370 3030 510 {lab=vss}
N 3270 340 3270 10 {lab=db}
N 3230 370 3230 -70 {lab=ln}
N 3270 400 3270 420 {lab=tail}
N 3270 420 3320 420 {lab=tail}
N 3320 420 3320 -30 {lab=tail}
N 3270 370 3290 370 {lab=vss}
N 3290 370 3290 510 {lab=vss}
N 540 -400 540 -420 {lab=vddd}
N 540 -420 590 -420 {lab=vddd}
N 590 -420 590 190 {lab=vddd}
N 500 -370 500 -50 {lab=clk}
N 540 -340 540 -10 {lab=da}
N 540 -370 540 -400 {lab=vddd}
N 800 -400 800 -420 {lab=vddd}
N 800 -420 850 -420 {lab=vddd}
N 850 -420 850 190 {lab=vddd}
N 760 -370 760 -50 {lab=clk}
N 800 -340 800 10 {lab=db}
N 800 -370 800 -400 {lab=vddd}
N 3530 340 3530 30 {lab=xl}
N 3490 370 3490 50 {lab=xr}
N 3530 400 3530 420 {lab=da}
N 3530 420 3580 420 {lab=da}
N 3580 420 3580 -10 {lab=da}
N 3530 370 3550 370 {lab=vss}
N 3550 370 3550 510 {lab=vss}
N 3790 340 3790 50 {lab=xr}
N 3750 370 3750 30 {lab=xl}
N 3790 400 3790 420 {lab=db}
N 3790 420 3840 420 {lab=db}
N 3840 420 3840 10 {lab=db}
N 3790 370 3810 370 {lab=vss}
N 3810 370 3810 510 {lab=vss}
N 1060 -400 1060 -420 {lab=vddd}
N 1060 -420 1110 -420 {lab=vddd}
N 1110 -420 1110 190 {lab=vddd}
N 1020 -370 1020 50 {lab=xr}
N 1060 -340 1060 30 {lab=xl}
N 1060 -370 1060 -400 {lab=vddd}
N 1320 -400 1320 -420 {lab=vddd}
N 1320 -420 1370 -420 {lab=vddd}
N 1370 -420 1370 190 {lab=vddd}
N 1280 -370 1280 30 {lab=xl}
N 1320 -340 1320 50 {lab=xr}
N 1320 -370 1320 -400 {lab=vddd}
N 1580 -400 1580 -420 {lab=vddd}
N 1580 -420 1630 -420 {lab=vddd}
N 1630 -420 1630 190 {lab=vddd}
N 1540 -370 1540 -50 {lab=clk}
N 1580 -340 1580 30 {lab=xl}
N 1580 -370 1580 -400 {lab=vddd}
N 1840 -400 1840 -420 {lab=vddd}
N 1840 -420 1890 -420 {lab=vddd}
N 1890 -420 1890 190 {lab=vddd}
N 1800 -370 1800 -50 {lab=clk}
N 1840 -340 1840 50 {lab=xr}
N 1840 -370 1840 -400 {lab=vddd}
N 2100 -400 2100 -420 {lab=vddd}
N 2100 -420 2150 -420 {lab=vddd}
N 2150 -420 2150 190 {lab=vddd}
N 2060 -370 2060 30 {lab=xl}
N 2100 -340 2100 70 {lab=sl}
N 2100 -370 2100 -400 {lab=vddd}
N 4050 340 4050 70 {lab=sl}
N 4010 370 4010 30 {lab=xl}
N 4050 400 4050 510 {lab=vss}
N 4050 370 4050 400 {lab=vss}
N 2360 -400 2360 -420 {lab=vddd}
N 2360 -420 2410 -420 {lab=vddd}
N 2410 -420 2410 190 {lab=vddd}
N 2320 -370 2320 50 {lab=xr}
N 2360 -340 2360 90 {lab=sr}
N 2360 -370 2360 -400 {lab=vddd}
N 4310 340 4310 90 {lab=sr}
N 4270 370 4270 50 {lab=xr}
N 4310 400 4310 510 {lab=vss}
N 4310 370 4310 400 {lab=vss}
N 2620 -400 2620 -420 {lab=vddd}
N 2620 -420 2670 -420 {lab=vddd}
N 2670 -420 2670 190 {lab=vddd}
N 2580 -370 2580 90 {lab=sr}
N 2620 -340 2620 110 {lab=nq}
N 2620 -370 2620 -400 {lab=vddd}
N 2880 -400 2880 -420 {lab=nq}
N 2880 -420 2930 -420 {lab=nq}
N 2930 -420 2930 110 {lab=nq}
N 2840 -370 2840 150 {lab=qb}
N 2880 -340 2880 170 {lab=q}
N 2880 -370 2900 -370 {lab=vddd}
N 2900 -370 2900 190 {lab=vddd}
N 4570 340 4570 170 {lab=q}
N 4530 370 4530 90 {lab=sr}
N 4570 400 4570 510 {lab=vss}
N 4570 370 4570 400 {lab=vss}
N 4830 340 4830 170 {lab=q}
N 4790 370 4790 150 {lab=qb}
N 4830 400 4830 510 {lab=vss}
N 4830 370 4830 400 {lab=vss}
N 3140 -400 3140 -420 {lab=vddd}
N 3140 -420 3190 -420 {lab=vddd}
N 3190 -420 3190 190 {lab=vddd}
N 3100 -370 3100 70 {lab=sl}
N 3140 -340 3140 130 {lab=nqb}
N 3140 -370 3140 -400 {lab=vddd}
N 3400 -400 3400 -420 {lab=nqb}
N 3400 -420 3450 -420 {lab=nqb}
N 3450 -420 3450 130 {lab=nqb}
N 3360 -370 3360 170 {lab=q}
N 3400 -340 3400 150 {lab=qb}
N 3400 -370 3420 -370 {lab=vddd}
N 3420 -370 3420 190 {lab=vddd}
N 5090 340 5090 150 {lab=qb}
N 5050 370 5050 70 {lab=sl}
N 5090 400 5090 510 {lab=vss}
N 5090 370 5090 400 {lab=vss}
N 5350 340 5350 150 {lab=qb}
N 5310 370 5310 170 {lab=q}
N 5350 400 5350 510 {lab=vss}
N 5350 370 5350 400 {lab=vss}
N -520 -310 110 -310 {lab=inp}
N -520 -290 630 -290 {lab=inn}
N -520 -270 1410 -270 {lab=refp}
N -520 -250 1930 -250 {lab=refn}
N -520 -230 1150 -230 {lab=nb}
N 1150 -230 2450 -230 {lab=nb}
N 200 -210 390 -210 {lab=s1}
N 720 -190 910 -190 {lab=s2}
N 460 -170 980 -170 {lab=ts}
N 980 -170 1190 -170 {lab=ts}
N 1500 -150 1690 -150 {lab=s3}
N 2020 -130 2210 -130 {lab=s4}
N 1760 -110 2280 -110 {lab=tr}
N 2280 -110 2490 -110 {lab=tr}
N 0 -90 670 -90 {lab=lp}
N 670 -90 1450 -90 {lab=lp}
N 1450 -90 2970 -90 {lab=lp}
N 150 -70 260 -70 {lab=ln}
N 260 -70 1970 -70 {lab=ln}
N 1970 -70 3230 -70 {lab=ln}
N -520 -50 500 -50 {lab=clk}
N 500 -50 760 -50 {lab=clk}
N 760 -50 1540 -50 {lab=clk}
N 1540 -50 1800 -50 {lab=clk}
N 1800 -50 2710 -50 {lab=clk}
N 2750 -30 3060 -30 {lab=tail}
N 3060 -30 3320 -30 {lab=tail}
N 540 -10 3010 -10 {lab=da}
N 3010 -10 3580 -10 {lab=da}
N 800 10 3270 10 {lab=db}
N 3270 10 3840 10 {lab=db}
N 1060 30 1280 30 {lab=xl}
N 1280 30 1580 30 {lab=xl}
N 1580 30 2060 30 {lab=xl}
N 2060 30 3530 30 {lab=xl}
N 3530 30 3750 30 {lab=xl}
N 3750 30 4010 30 {lab=xl}
N 1020 50 1320 50 {lab=xr}
N 1320 50 1840 50 {lab=xr}
N 1840 50 2320 50 {lab=xr}
N 2320 50 3490 50 {lab=xr}
N 3490 50 3790 50 {lab=xr}
N 3790 50 4270 50 {lab=xr}
N 2100 70 3100 70 {lab=sl}
N 3100 70 4050 70 {lab=sl}
N 4050 70 5050 70 {lab=sl}
N 2360 90 2580 90 {lab=sr}
N 2580 90 4310 90 {lab=sr}
N 4310 90 4530 90 {lab=sr}
N 2620 110 2930 110 {lab=nq}
N 3140 130 3450 130 {lab=nqb}
N 2840 150 3400 150 {lab=qb}
N 3400 150 4790 150 {lab=qb}
N 4790 150 5090 150 {lab=qb}
N 5090 150 5350 150 {lab=qb}
N 2880 170 3360 170 {lab=q}
N 3360 170 4570 170 {lab=q}
N 4570 170 4830 170 {lab=q}
N 4830 170 5310 170 {lab=q}
N 5310 170 5720 170 {lab=q}
N -520 190 590 190 {lab=vddd}
N 590 190 850 190 {lab=vddd}
N 850 190 1110 190 {lab=vddd}
N 1110 190 1370 190 {lab=vddd}
N 1370 190 1630 190 {lab=vddd}
N 1630 190 1890 190 {lab=vddd}
N 1890 190 2150 190 {lab=vddd}
N 2150 190 2410 190 {lab=vddd}
N 2410 190 2670 190 {lab=vddd}
N 2670 190 2900 190 {lab=vddd}
N 2900 190 3190 190 {lab=vddd}
N 3190 190 3420 190 {lab=vddd}
N -520 -510 5720 -510 {lab=vdd}
N -520 510 5720 510 {lab=vss}
T {comparator: never-clocked double-differential stage, strongarm and sr latch on vddd} -520 -590 0 0 0.3 0.3 {}
T {drawn by cells/draw.py; edit the cell there} -520 -550 0 0 0.2 0.2 {}
