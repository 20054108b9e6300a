v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 3520 120 0 0 {name=p1 lab=out}
C {iopin.sym} -200 -200 0 1 {name=p2 lab=vg}
C {ipin.sym} 1580 -120 0 0 {name=p3 lab=trim0}
C {ipin.sym} 2200 -120 0 0 {name=p4 lab=trim1}
C {ipin.sym} 3220 -120 0 0 {name=p5 lab=trim2}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss}
T {fixed part} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=C1 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {0.2713 pF unit, bottom plate on out} 10 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 40 0 0 {name=C2 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C1} 210 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 40 0 0 {name=C3 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C1} 410 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=C4 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C1} 610 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=C5 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C1} 810 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 40 0 0 {name=C6 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C1} 1010 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=C7 model=cap_cmim w=9.615u l=9.615u m=1 spiceprefix=X}
T {0.14 pF: fixed part 6.517 units} 1210 -18 0 0 0.2 0.2 {}
T {binary units, switches on the virtual-ground side} 1420 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -120 2 1 {name=M1 l=0.7u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 0.7 um for low vth, 1/4 of the msb switch} 1720 -185 0 0 0.2 0.2 {}
C {lab_wire.sym} 1620 -30 0 0 {name=l1 lab=x0}
C {sg13g2_pr/cap_cmim.sym} 1480 40 0 0 {name=C8 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {lsb unit, 0.2713 pF} 1490 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -120 2 1 {name=M2 l=0.7u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of the msb switch} 2340 -185 0 0 0.2 0.2 {}
C {lab_wire.sym} 2240 -30 0 0 {name=l2 lab=x1}
C {sg13g2_pr/cap_cmim.sym} 1900 40 0 0 {name=C9 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {bit 1, two units} 1910 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 40 0 0 {name=C10 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C9} 2110 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -120 2 1 {name=M3 l=0.7u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {224 ohm at ss, 0 C, gate at 1.08 V} 3360 -185 0 0 0.2 0.2 {}
C {lab_wire.sym} 3260 -30 0 0 {name=l3 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 2520 40 0 0 {name=C11 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {bit 2, four units} 2530 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 40 0 0 {name=C12 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C11} 2730 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 40 0 0 {name=C13 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C11} 2930 -18 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 40 0 0 {name=C14 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
T {as C11} 3130 -18 0 0 0.2 0.2 {}
N 0 10 0 -200 {}
N 0 70 0 120 {}
N 200 10 200 -200 {}
N 200 70 200 120 {}
N 400 10 400 -200 {}
N 400 70 400 120 {}
N 600 10 600 -200 {}
N 600 70 600 120 {}
N 800 10 800 -200 {}
N 800 70 800 120 {}
N 1000 10 1000 -200 {}
N 1000 70 1000 120 {}
N 1200 10 1200 -200 {}
N 1200 70 1200 120 {}
N 1680 -150 1680 -200 {}
N 1580 -120 1640 -120 {}
N 1680 -90 1680 -30 {}
N 1680 -120 1690 -120 {}
N 1690 -120 1690 -60 {}
N 1690 -60 1760 -60 {}
N 1760 -60 1760 200 {}
N 1680 -30 1480 -30 {}
N 1480 -30 1480 10 {}
N 1480 70 1480 120 {}
N 2300 -150 2300 -200 {}
N 2200 -120 2260 -120 {}
N 2300 -90 2300 -30 {}
N 2300 -120 2310 -120 {}
N 2310 -120 2310 -60 {}
N 2310 -60 2380 -60 {}
N 2380 -60 2380 200 {}
N 2300 -30 2100 -30 {}
N 2100 -30 1900 -30 {}
N 1900 -30 1900 10 {}
N 1900 70 1900 120 {}
N 2100 -30 2100 10 {}
N 2100 70 2100 120 {}
N 3320 -150 3320 -200 {}
N 3220 -120 3280 -120 {}
N 3320 -90 3320 -30 {}
N 3320 -120 3330 -120 {}
N 3330 -120 3330 -60 {}
N 3330 -60 3400 -60 {}
N 3400 -60 3400 200 {}
N 3320 -30 3120 -30 {}
N 3120 -30 2920 -30 {}
N 2920 -30 2720 -30 {}
N 2720 -30 2520 -30 {}
N 2520 -30 2520 10 {}
N 2520 70 2520 120 {}
N 2720 -30 2720 10 {}
N 2720 70 2720 120 {}
N 2920 -30 2920 10 {}
N 2920 70 2920 120 {}
N 3120 -30 3120 10 {}
N 3120 70 3120 120 {}
N -200 -200 0 -200 {}
N 0 -200 200 -200 {}
N 200 -200 400 -200 {}
N 400 -200 600 -200 {}
N 600 -200 800 -200 {}
N 800 -200 1000 -200 {}
N 1000 -200 1200 -200 {}
N 1200 -200 1680 -200 {}
N 1680 -200 2300 -200 {}
N 2300 -200 3320 -200 {}
N 0 120 200 120 {}
N 200 120 400 120 {}
N 400 120 600 120 {}
N 600 120 800 120 {}
N 800 120 1000 120 {}
N 1000 120 1200 120 {}
N 1200 120 1480 120 {}
N 1480 120 1900 120 {}
N 1900 120 2100 120 {}
N 2100 120 2520 120 {}
N 2520 120 2720 120 {}
N 2720 120 2920 120 {}
N 2920 120 3120 120 {}
N 3120 120 3520 120 {}
N -200 200 1760 200 {}
N 1760 200 2380 200 {}
N 2380 200 3400 200 {}
