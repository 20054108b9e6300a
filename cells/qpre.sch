v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1500 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1500 440 0 0 {name=p2 lab=inn}
C {opin.sym} 1500 -380 0 0 {name=p3 lab=outp}
C {opin.sym} 1500 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} -1500 -80 0 0 {name=p5 lab=cm}
C {ipin.sym} -1500 220 0 0 {name=p6 lab=ib}
C {iopin.sym} -1500 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1500 520 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 300 0 0 {name=Mb0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 300 0 0 {name=Mb1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -450 0 0 {name=Mb2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 300 0 0 {name=Mb3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -880 -500 0 0 {name=Rvc w=1e-6 l=155.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=Mb4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -450 0 0 {name=Mr4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -150 0 0 {name=Mr3 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 150 0 0 {name=Mr1 l=0.5u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 0 0 {name=Mr2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=M1p l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -450 0 0 {name=Mfp l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=Mcp l=0.5u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=Mkp l=2u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=M3p l=0.3u w=46u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 300 0 0 {name=M5p l=0.3u w=138u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 150 0 0 {name=Mqp l=0.5u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -130 -450 0 0 {name=Rvp w=2e-6 l=8.901e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=M1n l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 1 {name=Mfn l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 1 {name=Mcn l=0.5u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 1 {name=Mkn l=2u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 1 {name=M3n l=0.3u w=46u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 1 {name=M5n l=0.3u w=138u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 1 {name=Mqn l=0.5u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 130 -450 0 0 {name=Rvn w=2e-6 l=8.901e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 100 3 0 {name=Rs w=2e-6 l=10.101e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -60 -300 3 0 {name=Rlp w=2e-6 l=11.223e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 60 -300 3 0 {name=Rln w=2e-6 l=11.223e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Mca l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 1 {name=Mcb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=Mct l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=Mcd l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 1 {name=Mce l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1350 -150 0 0 {name=Cpc model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1460 -80 0 1 {name=n1 sig_type=std_logic lab=cm}
C {lab_pin.sym} -780 100 0 1 {name=n2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 150 0 0 {name=n3 sig_type=std_logic lab=cm}
C {lab_wire.sym} -680 60 0 0 {name=l4 sig_type=std_logic lab=r}
C {lab_pin.sym} -1140 300 0 0 {name=n5 sig_type=std_logic lab=ib}
C {lab_pin.sym} -940 300 0 0 {name=n6 sig_type=std_logic lab=ib}
C {lab_pin.sym} -740 300 0 0 {name=n7 sig_type=std_logic lab=ib}
C {lab_pin.sym} -740 -450 0 0 {name=n8 sig_type=std_logic lab=pb}
C {lab_wire.sym} -1080 100 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_wire.sym} -880 100 0 0 {name=l10 sig_type=std_logic lab=vc}
C {lab_wire.sym} -680 -300 0 0 {name=l11 sig_type=std_logic lab=vq}
C {lab_pin.sym} -760 150 0 1 {name=n12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 -150 0 1 {name=n13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 -300 0 1 {name=n14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -480 -200 0 0 {name=l15 sig_type=std_logic lab=fp}
C {lab_wire.sym} -280 0 0 0 {name=l16 sig_type=std_logic lab=dp}
C {lab_wire.sym} -480 60 0 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_wire.sym} -130 230 0 0 {name=l18 sig_type=std_logic lab=qp}
C {lab_wire.sym} -130 -120 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} -500 -450 0 0 {name=n20 sig_type=std_logic lab=pc}
C {lab_pin.sym} -300 -250 0 0 {name=n21 sig_type=std_logic lab=vc}
C {lab_pin.sym} -300 300 0 0 {name=n22 sig_type=std_logic lab=ib}
C {lab_pin.sym} -500 200 0 0 {name=n23 sig_type=std_logic lab=dp}
C {lab_pin.sym} -150 300 0 0 {name=n24 sig_type=std_logic lab=dp}
C {lab_pin.sym} -150 150 0 0 {name=n25 sig_type=std_logic lab=vq}
C {lab_pin.sym} -460 0 0 1 {name=n26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 150 0 1 {name=n27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 -250 0 1 {name=n28 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 480 -200 0 0 {name=l29 sig_type=std_logic lab=fn}
C {lab_wire.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_wire.sym} 480 60 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_wire.sym} 130 230 0 0 {name=l32 sig_type=std_logic lab=qn}
C {lab_wire.sym} 130 -120 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -450 0 1 {name=n34 sig_type=std_logic lab=pc}
C {lab_pin.sym} 300 -250 0 1 {name=n35 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 300 0 1 {name=n36 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 200 0 1 {name=n37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 150 300 0 1 {name=n38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 150 150 0 1 {name=n39 sig_type=std_logic lab=vq}
C {lab_pin.sym} 460 0 0 0 {name=n40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 150 0 0 {name=n41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -250 0 0 {name=n42 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 0 -300 0 0 {name=l43 sig_type=std_logic lab=ctr}
C {lab_wire.sym} 920 -20 0 0 {name=l44 sig_type=std_logic lab=pcd}
C {lab_wire.sym} 1180 40 0 0 {name=l45 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1000 230 0 0 {name=l46 sig_type=std_logic lab=tc}
C {lab_pin.sym} 860 150 0 0 {name=n47 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1240 150 0 1 {name=n48 sig_type=std_logic lab=ctr}
C {lab_pin.sym} 1010 300 0 0 {name=n49 sig_type=std_logic lab=ib}
C {lab_pin.sym} 940 150 0 1 {name=n50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 150 0 0 {name=n51 sig_type=std_logic lab=vss}
N -1500 -80 -1460 -80 {lab=cm}
N -1500 220 -1280 220 {lab=ib}
N -1280 220 -1280 270 {lab=ib}
N -1280 250 -1340 250 {lab=ib}
N -1340 250 -1340 300 {lab=ib}
N -1340 300 -1320 300 {lab=ib}
N -1080 -420 -1080 270 {lab=pb}
N -1080 -400 -1140 -400 {lab=pb}
N -1140 -400 -1140 -450 {lab=pb}
N -1140 -450 -1120 -450 {lab=pb}
N -880 -470 -880 -330 {lab=va}
N -880 -270 -880 270 {lab=vc}
N -920 -300 -940 -300 {lab=vc}
N -940 -300 -940 -250 {lab=vc}
N -940 -250 -880 -250 {lab=vc}
N -680 -420 -680 -180 {lab=vq}
N -720 -150 -740 -150 {lab=vq}
N -740 -150 -740 -200 {lab=vq}
N -740 -200 -680 -200 {lab=vq}
N -680 -120 -680 270 {lab=r}
N -780 180 -740 220 {lab=r}
N -740 220 -680 220 {lab=r}
N -780 120 -780 100 {lab=vdd}
N -820 150 -840 150 {lab=cm}
N -1120 300 -1140 300 {lab=ib}
N -920 300 -940 300 {lab=ib}
N -720 300 -740 300 {lab=ib}
N -720 -450 -740 -450 {lab=pb}
N -1280 300 -1280 330 {lab=b}
N -1280 330 -1280 520 {lab=rail}
N -1080 300 -1080 330 {lab=b}
N -1080 330 -1080 520 {lab=rail}
N -880 300 -880 330 {lab=b}
N -880 330 -880 520 {lab=rail}
N -680 300 -680 330 {lab=b}
N -680 330 -680 520 {lab=rail}
N -780 150 -760 150 {lab=vss}
N -680 -150 -660 -150 {lab=vss}
N -1080 -450 -1080 -480 {lab=b}
N -1080 -480 -1080 -600 {lab=rail}
N -680 -450 -680 -480 {lab=b}
N -680 -480 -680 -600 {lab=rail}
N -880 -530 -880 -600 {lab=rail}
N -880 -300 -860 -300 {lab=vdd}
N -480 -420 -480 -30 {lab=fp}
N -480 -320 -280 -320 {lab=fp}
N -280 -320 -280 -280 {lab=fp}
N -280 -220 -280 270 {lab=dp}
N -480 30 -480 170 {lab=xp}
N -130 180 -130 270 {lab=qp}
N -130 -420 -130 120 {lab=outp}
N -520 -450 -500 -450 {lab=pc}
N -320 -250 -300 -250 {lab=vc}
N -320 300 -300 300 {lab=ib}
N -520 200 -500 200 {lab=dp}
N -170 300 -150 300 {lab=dp}
N -170 150 -150 150 {lab=vq}
N -480 0 -460 0 {lab=vss}
N -130 150 -110 150 {lab=vss}
N -280 300 -280 330 {lab=b}
N -280 330 -280 520 {lab=rail}
N -480 200 -480 230 {lab=b}
N -480 230 -480 520 {lab=rail}
N -130 300 -130 330 {lab=b}
N -130 330 -130 520 {lab=rail}
N -480 -450 -480 -480 {lab=b}
N -480 -480 -480 -600 {lab=rail}
N -280 -250 -260 -250 {lab=vdd}
N -130 -480 -130 -600 {lab=rail}
N 480 -420 480 -30 {lab=fn}
N 480 -320 280 -320 {lab=fn}
N 280 -320 280 -280 {lab=fn}
N 280 -220 280 270 {lab=dn}
N 480 30 480 170 {lab=xn}
N 130 180 130 270 {lab=qn}
N 130 -420 130 120 {lab=outn}
N 520 -450 500 -450 {lab=pc}
N 320 -250 300 -250 {lab=vc}
N 320 300 300 300 {lab=ib}
N 520 200 500 200 {lab=dn}
N 170 300 150 300 {lab=dn}
N 170 150 150 150 {lab=vq}
N 480 0 460 0 {lab=vss}
N 130 150 110 150 {lab=vss}
N 280 300 280 330 {lab=b}
N 280 330 280 520 {lab=rail}
N 480 200 480 230 {lab=b}
N 480 230 480 520 {lab=rail}
N 130 300 130 330 {lab=b}
N 130 330 130 520 {lab=rail}
N 480 -450 480 -480 {lab=b}
N 480 -480 480 -600 {lab=rail}
N 280 -250 260 -250 {lab=vdd}
N 130 -480 130 -600 {lab=rail}
N -1500 0 -520 0 {lab=inp}
N -1500 440 560 440 {lab=inn}
N 560 440 560 0 {lab=inn}
N 560 0 520 0 {lab=inn}
N -480 100 -30 100 {lab=xp}
N 30 100 480 100 {lab=xn}
N -130 -300 -90 -300 {lab=outp}
N -30 -300 30 -300 {lab=ctr}
N 90 -300 130 -300 {lab=outn}
N -130 -380 1500 -380 {lab=outp}
N 130 -360 1500 -360 {lab=outn}
N 920 180 920 230 {lab=tc}
N 920 230 1180 230 {lab=tc}
N 1180 230 1180 180 {lab=tc}
N 1070 270 1070 230 {lab=tc}
N 920 -120 920 120 {lab=pcd}
N 1180 -120 1180 120 {lab=pc}
N 880 -150 860 -150 {lab=pcd}
N 860 -150 860 -60 {lab=pcd}
N 860 -60 920 -60 {lab=pcd}
N 1220 -150 1240 -150 {lab=pcd}
N 1240 -150 1240 -100 {lab=pcd}
N 1240 -100 1000 -100 {lab=pcd}
N 1000 -100 1000 -60 {lab=pcd}
N 1000 -60 920 -60 {lab=pcd}
N 1180 0 1350 0 {lab=pc}
N 1350 0 1350 -120 {lab=pc}
N 1350 -180 1350 -600 {lab=rail}
N 880 150 860 150 {lab=cm}
N 1220 150 1240 150 {lab=ctr}
N 1030 300 1010 300 {lab=ib}
N 920 150 940 150 {lab=vss}
N 1180 150 1160 150 {lab=vss}
N 1070 300 1070 330 {lab=b}
N 1070 330 1070 520 {lab=rail}
N 920 -150 920 -180 {lab=b}
N 920 -180 920 -600 {lab=rail}
N 1180 -150 1180 -180 {lab=b}
N 1180 -180 1180 -600 {lab=rail}
N -1500 -600 1350 -600 {lab=vdd}
N -1500 520 1180 520 {lab=vss}
T {10 uA reference, low Vdsat} -1420 360 0 0 0.2 0.2 {}
T {10 uA into the pmos line} -1160 380 0 0 0.2 0.2 {}
T {pmos line} -1160 -520 0 0 0.2 0.2 {}
T {10 uA through the fold bias} -960 400 0 0 0.2 0.2 {}
T {40 kOhm: fold node 0.4 V under vdd} -860 -560 0 0 0.2 0.2 {}
T {diode at the fold cascode density} -1060 -230 0 0 0.2 0.2 {}
T {10 uA into the diode} -660 -390 0 0 0.2 0.2 {}
T {diode at the output cascode density} -670 -120 0 0 0.2 0.2 {}
T {follower copy: cascode 60 mV under x} -860 80 0 0 0.2 0.2 {}
T {20 uA for the copy and the diode} -680 380 0 0 0.2 0.2 {}
T {follower, 170 uA: small gate on the summing node} -760 -40 0 0 0.2 0.2 {}
T {follower and fold current, set by the cmfb} -460 -560 0 0 0.2 0.2 {}
T {fold cascode, 100 uA} -440 -200 0 0 0.2 0.2 {}
T {100 uA fold sink: its pole at f well above the loop} -460 380 0 0 0.2 0.2 {}
T {shunt: follower current less the degeneration current} -470 245 0 0 0.2 0.2 {}
T {3x copy of the shunt current} -240 400 0 0 0.2 0.2 {}
T {cascode: mirror drain near x} -240 60 0 0 0.2 0.2 {}
T {1.19 kOhm to vdd carries the output current} -110 -400 0 0 0.2 0.2 {}
T {R_S 1.34 kOhm: 5 LSB steers 45 % of the shunt current} -160 130 0 0 0.2 0.2 {}
T {1.49 kOhm halves: R_v || R_L = 660 Ohm, gain 2.5} -200 -260 0 0 0.2 0.2 {}
T {cmfb pair} 800 90 0 0 0.2 0.2 {}
T {20 uA cmfb tail} 1090 330 0 0 0.2 0.2 {}
T {cmfb load diode} 800 -210 0 0 0.2 0.2 {}
T {3 pF: common-mode loop well under the follower loops} 1370 -120 0 0 0.2 0.2 {}
T {qpre: flipped followers with folded shunts, 3x cascoded mirrors into rppd loads, cmfb to the ladder midpoint} -1500 -760 0 0 0.3 0.3 {}
T {gain 2 M (R_v || R_L) / R_S, the output common mode servoed to cm} -1500 -710 0 0 0.2 0.2 {}
