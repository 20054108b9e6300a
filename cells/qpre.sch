v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -260 0 0 {name=p2 lab=inn}
C {opin.sym} 6500 -20 0 0 {name=p3 lab=outp}
C {opin.sym} 6500 20 0 0 {name=p4 lab=outn}
C {ipin.sym} -520 -160 0 0 {name=p5 lab=cm}
C {ipin.sym} -520 -240 0 0 {name=p6 lab=ib}
C {iopin.sym} -520 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -520 480 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 340 0 0 {name=Mb0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA reference, 1.25 uA/sq: low Vdsat in every nmos mirror} 110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 340 0 0 {name=Mb1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA into the pmos line} 370 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=Mb2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos line, density of the follower sources} -20 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 340 0 0 {name=Mb3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA through the fold bias} 630 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -340 0 0 {name=Rvc w=1e-6 l=155.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kOhm: fold node 0.4 V under vdd} 240 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -340 0 0 {name=Mb4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode at the fold cascode density} 500 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 340 0 0 {name=Mr1 l=0.5u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower copy at 3x density: cascode 60 mV under x} 890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 340 0 0 {name=Mr2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA for the copy and the diode} 1150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 340 0 0 {name=Mr3 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode at the output cascode density} 1410 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -340 0 0 {name=Mr4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA into the diode} 760 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 340 0 0 {name=M1p l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 150 uA, small gate for the summing node} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -340 0 0 {name=Mfp l=0.5u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower and fold current, set by the cmfb} 1020 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -340 0 0 {name=Mcp l=0.5u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fold cascode, 40 uA} 1280 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 340 0 0 {name=Mkp l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 uA fold sink} 1930 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 340 0 0 {name=M3p l=0.3u w=46u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt: follower current less the degeneration current} 2190 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2470 340 0 0 {name=Cdp model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {400 fF: follower loop 55 degrees with the parasitic poles at f and x} 2450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2730 340 0 0 {name=Rs w=2e-6 l=10.101e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_S 1.34 kOhm: 5 LSB steers 45 % of the shunt current} 2710 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 340 0 0 {name=M5p l=0.3u w=138u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3x copy of the shunt current to the output} 2970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 340 0 0 {name=Mqp l=0.5u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: mirror drain held near x at every corner} 3230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -340 0 0 {name=Rvp w=2e-6 l=8.901e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.19 kOhm to vdd carries the output current} 1540 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3510 340 0 0 {name=Rlp w=2e-6 l=15.101e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.0 kOhm: R_v || R_L = 745 Ohm, output pole} 3490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3770 340 0 0 {name=Rln w=2e-6 l=15.101e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load half, n side} 3750 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 -340 0 0 {name=Rvn w=2e-6 l=8.901e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {to vdd, n side} 1800 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4030 340 0 0 {name=Mqn l=0.5u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, n side} 4010 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4290 340 0 0 {name=M5n l=0.3u w=138u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3x copy, n side} 4270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4550 340 0 0 {name=Cdn model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {400 fF, n side} 4530 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4810 340 0 0 {name=M3n l=0.3u w=46u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt, n side} 4790 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5070 340 0 0 {name=Mkn l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fold sink, n side} 5050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -340 0 0 {name=Mcn l=0.5u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fold cascode, n side} 2060 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -340 0 0 {name=Mfn l=0.5u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower and fold current, n side} 2320 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5330 340 0 0 {name=M1n l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, n side} 5310 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5590 340 0 0 {name=Mca l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb pair, ladder midpoint} 5570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5850 340 0 0 {name=Mcb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb pair, output common mode} 5830 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6110 340 0 0 {name=Mct l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA cmfb tail} 6090 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -340 0 0 {name=Mcd l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cmfb load diode} 2580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -340 0 0 {name=Mce l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror: pc falls when ctr rises} 2840 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 -340 0 0 {name=Cpc model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
T {3 pF: common-mode loop well under the follower loops} 3100 -430 0 0 0.2 0.2 {}
C {lab_wire.sym} -20 -220 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_wire.sym} 500 -200 0 0 {name=l2 sig_type=std_logic lab=vc}
C {lab_wire.sym} 260 -180 0 0 {name=l3 sig_type=std_logic lab=va}
C {lab_wire.sym} 980 -140 0 0 {name=l4 sig_type=std_logic lab=r}
C {lab_wire.sym} 800 -120 0 0 {name=l5 sig_type=std_logic lab=vq}
C {lab_wire.sym} 1060 -100 0 0 {name=l6 sig_type=std_logic lab=fp}
C {lab_wire.sym} 1320 -80 0 0 {name=l7 sig_type=std_logic lab=dp}
C {lab_wire.sym} 1760 -60 0 0 {name=l8 sig_type=std_logic lab=xp}
C {lab_wire.sym} 3010 -40 0 0 {name=l9 sig_type=std_logic lab=qp}
C {lab_wire.sym} 3580 0 0 0 {name=l10 sig_type=std_logic lab=ctr}
C {lab_wire.sym} 4100 40 0 0 {name=l11 sig_type=std_logic lab=qn}
C {lab_wire.sym} 2800 60 0 0 {name=l12 sig_type=std_logic lab=xn}
C {lab_wire.sym} 2100 80 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_wire.sym} 2150 100 0 0 {name=l14 sig_type=std_logic lab=fn}
C {lab_wire.sym} 5660 120 0 0 {name=l15 sig_type=std_logic lab=tc}
C {lab_wire.sym} 2580 140 0 0 {name=l16 sig_type=std_logic lab=pcd}
C {lab_wire.sym} 1020 160 0 0 {name=l17 sig_type=std_logic lab=pc}
N 150 310 150 -240 {lab=ib}
N 110 340 110 -240 {lab=ib}
N 150 370 150 480 {lab=vss}
N 150 340 150 370 {lab=vss}
N 410 310 410 -220 {lab=pb}
N 370 340 370 -240 {lab=ib}
N 410 370 410 480 {lab=vss}
N 410 340 410 370 {lab=vss}
N 20 -370 20 -480 {lab=vdd}
N -20 -340 -20 -220 {lab=pb}
N 20 -310 20 -220 {lab=pb}
N 20 -340 20 -370 {lab=vdd}
N 670 310 670 -200 {lab=vc}
N 630 340 630 -240 {lab=ib}
N 670 370 670 480 {lab=vss}
N 670 340 670 370 {lab=vss}
N 260 -370 260 -480 {lab=vdd}
N 260 -310 260 -180 {lab=va}
N 540 -370 540 -390 {lab=va}
N 540 -390 590 -390 {lab=va}
N 590 -390 590 -180 {lab=va}
N 500 -340 500 -200 {lab=vc}
N 540 -310 540 -200 {lab=vc}
N 540 -340 560 -340 {lab=vdd}
N 560 -340 560 -480 {lab=vdd}
N 930 310 930 -480 {lab=vdd}
N 890 340 890 -160 {lab=cm}
N 930 370 930 390 {lab=r}
N 930 390 980 390 {lab=r}
N 980 390 980 -140 {lab=r}
N 930 340 950 340 {lab=vss}
N 950 340 950 480 {lab=vss}
N 1190 310 1190 -140 {lab=r}
N 1150 340 1150 -240 {lab=ib}
N 1190 370 1190 480 {lab=vss}
N 1190 340 1190 370 {lab=vss}
N 1450 310 1450 -120 {lab=vq}
N 1410 340 1410 -120 {lab=vq}
N 1450 370 1450 390 {lab=r}
N 1450 390 1500 390 {lab=r}
N 1500 390 1500 -140 {lab=r}
N 1450 340 1470 340 {lab=vss}
N 1470 340 1470 480 {lab=vss}
N 800 -370 800 -480 {lab=vdd}
N 760 -340 760 -220 {lab=pb}
N 800 -310 800 -120 {lab=vq}
N 800 -340 800 -370 {lab=vdd}
N 1710 310 1710 -100 {lab=fp}
N 1670 340 1670 -280 {lab=inp}
N 1710 370 1710 390 {lab=xp}
N 1710 390 1760 390 {lab=xp}
N 1760 390 1760 -60 {lab=xp}
N 1710 340 1730 340 {lab=vss}
N 1730 340 1730 480 {lab=vss}
N 1060 -370 1060 -480 {lab=vdd}
N 1020 -340 1020 160 {lab=pc}
N 1060 -310 1060 -100 {lab=fp}
N 1060 -340 1060 -370 {lab=vdd}
N 1320 -370 1320 -390 {lab=fp}
N 1320 -390 1370 -390 {lab=fp}
N 1370 -390 1370 -100 {lab=fp}
N 1280 -340 1280 -200 {lab=vc}
N 1320 -310 1320 -80 {lab=dp}
N 1320 -340 1340 -340 {lab=vdd}
N 1340 -340 1340 -480 {lab=vdd}
N 1970 310 1970 -80 {lab=dp}
N 1930 340 1930 -240 {lab=ib}
N 1970 370 1970 480 {lab=vss}
N 1970 340 1970 370 {lab=vss}
N 2230 310 2230 -60 {lab=xp}
N 2190 340 2190 -80 {lab=dp}
N 2230 370 2230 480 {lab=vss}
N 2230 340 2230 370 {lab=vss}
N 2470 310 2470 -80 {lab=dp}
N 2470 370 2470 480 {lab=vss}
N 2730 310 2730 -60 {lab=xp}
N 2730 370 2730 390 {lab=xn}
N 2730 390 2800 390 {lab=xn}
N 2800 390 2800 60 {lab=xn}
N 3010 310 3010 -40 {lab=qp}
N 2970 340 2970 -80 {lab=dp}
N 3010 370 3010 480 {lab=vss}
N 3010 340 3010 370 {lab=vss}
N 3270 310 3270 -20 {lab=outp}
N 3230 340 3230 -120 {lab=vq}
N 3270 370 3270 390 {lab=qp}
N 3270 390 3320 390 {lab=qp}
N 3320 390 3320 -40 {lab=qp}
N 3270 340 3290 340 {lab=vss}
N 3290 340 3290 480 {lab=vss}
N 1560 -370 1560 -480 {lab=vdd}
N 1560 -310 1560 -20 {lab=outp}
N 3510 310 3510 -20 {lab=outp}
N 3510 370 3510 390 {lab=ctr}
N 3510 390 3580 390 {lab=ctr}
N 3580 390 3580 0 {lab=ctr}
N 3770 310 3770 0 {lab=ctr}
N 3770 370 3770 390 {lab=outn}
N 3770 390 3840 390 {lab=outn}
N 3840 390 3840 20 {lab=outn}
N 1820 -370 1820 -480 {lab=vdd}
N 1820 -310 1820 20 {lab=outn}
N 4050 310 4050 20 {lab=outn}
N 4010 340 4010 -120 {lab=vq}
N 4050 370 4050 390 {lab=qn}
N 4050 390 4100 390 {lab=qn}
N 4100 390 4100 40 {lab=qn}
N 4050 340 4070 340 {lab=vss}
N 4070 340 4070 480 {lab=vss}
N 4310 310 4310 40 {lab=qn}
N 4270 340 4270 80 {lab=dn}
N 4310 370 4310 480 {lab=vss}
N 4310 340 4310 370 {lab=vss}
N 4550 310 4550 80 {lab=dn}
N 4550 370 4550 480 {lab=vss}
N 4830 310 4830 60 {lab=xn}
N 4790 340 4790 80 {lab=dn}
N 4830 370 4830 480 {lab=vss}
N 4830 340 4830 370 {lab=vss}
N 5090 310 5090 80 {lab=dn}
N 5050 340 5050 -240 {lab=ib}
N 5090 370 5090 480 {lab=vss}
N 5090 340 5090 370 {lab=vss}
N 2100 -370 2100 -390 {lab=fn}
N 2100 -390 2150 -390 {lab=fn}
N 2150 -390 2150 100 {lab=fn}
N 2060 -340 2060 -200 {lab=vc}
N 2100 -310 2100 80 {lab=dn}
N 2100 -340 2120 -340 {lab=vdd}
N 2120 -340 2120 -480 {lab=vdd}
N 2360 -370 2360 -480 {lab=vdd}
N 2320 -340 2320 160 {lab=pc}
N 2360 -310 2360 100 {lab=fn}
N 2360 -340 2360 -370 {lab=vdd}
N 5350 310 5350 100 {lab=fn}
N 5310 340 5310 -260 {lab=inn}
N 5350 370 5350 390 {lab=xn}
N 5350 390 5400 390 {lab=xn}
N 5400 390 5400 60 {lab=xn}
N 5350 340 5370 340 {lab=vss}
N 5370 340 5370 480 {lab=vss}
N 5610 310 5610 140 {lab=pcd}
N 5570 340 5570 -160 {lab=cm}
N 5610 370 5610 390 {lab=tc}
N 5610 390 5660 390 {lab=tc}
N 5660 390 5660 120 {lab=tc}
N 5610 340 5630 340 {lab=vss}
N 5630 340 5630 480 {lab=vss}
N 5870 310 5870 160 {lab=pc}
N 5830 340 5830 0 {lab=ctr}
N 5870 370 5870 390 {lab=tc}
N 5870 390 5920 390 {lab=tc}
N 5920 390 5920 120 {lab=tc}
N 5870 340 5890 340 {lab=vss}
N 5890 340 5890 480 {lab=vss}
N 6130 310 6130 120 {lab=tc}
N 6090 340 6090 -240 {lab=ib}
N 6130 370 6130 480 {lab=vss}
N 6130 340 6130 370 {lab=vss}
N 2620 -370 2620 -480 {lab=vdd}
N 2580 -340 2580 140 {lab=pcd}
N 2620 -310 2620 140 {lab=pcd}
N 2620 -340 2620 -370 {lab=vdd}
N 2880 -370 2880 -480 {lab=vdd}
N 2840 -340 2840 140 {lab=pcd}
N 2880 -310 2880 160 {lab=pc}
N 2880 -340 2880 -370 {lab=vdd}
N 3120 -370 3120 -480 {lab=vdd}
N 3120 -310 3120 160 {lab=pc}
N -520 -280 1670 -280 {lab=inp}
N -520 -260 5310 -260 {lab=inn}
N -520 -240 110 -240 {lab=ib}
N 110 -240 150 -240 {lab=ib}
N 150 -240 370 -240 {lab=ib}
N 370 -240 630 -240 {lab=ib}
N 630 -240 1150 -240 {lab=ib}
N 1150 -240 1930 -240 {lab=ib}
N 1930 -240 5050 -240 {lab=ib}
N 5050 -240 6090 -240 {lab=ib}
N -20 -220 20 -220 {lab=pb}
N 20 -220 410 -220 {lab=pb}
N 410 -220 760 -220 {lab=pb}
N 500 -200 540 -200 {lab=vc}
N 540 -200 670 -200 {lab=vc}
N 670 -200 1280 -200 {lab=vc}
N 1280 -200 2060 -200 {lab=vc}
N 260 -180 590 -180 {lab=va}
N -520 -160 890 -160 {lab=cm}
N 890 -160 5570 -160 {lab=cm}
N 980 -140 1190 -140 {lab=r}
N 1190 -140 1500 -140 {lab=r}
N 800 -120 1410 -120 {lab=vq}
N 1410 -120 1450 -120 {lab=vq}
N 1450 -120 3230 -120 {lab=vq}
N 3230 -120 4010 -120 {lab=vq}
N 1060 -100 1370 -100 {lab=fp}
N 1370 -100 1710 -100 {lab=fp}
N 1320 -80 1970 -80 {lab=dp}
N 1970 -80 2190 -80 {lab=dp}
N 2190 -80 2470 -80 {lab=dp}
N 2470 -80 2970 -80 {lab=dp}
N 1760 -60 2230 -60 {lab=xp}
N 2230 -60 2730 -60 {lab=xp}
N 3010 -40 3320 -40 {lab=qp}
N 1560 -20 3270 -20 {lab=outp}
N 3270 -20 3510 -20 {lab=outp}
N 3510 -20 6500 -20 {lab=outp}
N 3580 0 3770 0 {lab=ctr}
N 3770 0 5830 0 {lab=ctr}
N 1820 20 3840 20 {lab=outn}
N 3840 20 4050 20 {lab=outn}
N 4050 20 6500 20 {lab=outn}
N 4100 40 4310 40 {lab=qn}
N 2800 60 4830 60 {lab=xn}
N 4830 60 5400 60 {lab=xn}
N 2100 80 4270 80 {lab=dn}
N 4270 80 4550 80 {lab=dn}
N 4550 80 4790 80 {lab=dn}
N 4790 80 5090 80 {lab=dn}
N 2150 100 2360 100 {lab=fn}
N 2360 100 5350 100 {lab=fn}
N 5660 120 5920 120 {lab=tc}
N 5920 120 6130 120 {lab=tc}
N 2580 140 2620 140 {lab=pcd}
N 2620 140 2840 140 {lab=pcd}
N 2840 140 5610 140 {lab=pcd}
N 1020 160 2320 160 {lab=pc}
N 2320 160 2880 160 {lab=pc}
N 2880 160 3120 160 {lab=pc}
N 3120 160 5870 160 {lab=pc}
N -520 -480 6500 -480 {lab=vdd}
N -520 480 6500 480 {lab=vss}
T {qpre: flipped follower with folded shunt, 3x cascoded mirror into rppd loads, cmfb to the ladder midpoint} -520 -560 0 0 0.3 0.3 {}
T {drawn by cells/draw.py; edit the cell there} -520 -520 0 0 0.2 0.2 {}
