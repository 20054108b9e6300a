v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 -110 0 0 {name=p1 lab=ck}
C {ipin.sym} -260 -40 0 0 {name=p2 lab=in}
C {opin.sym} 1040 -60 0 0 {name=p3 lab=out}
C {opin.sym} 1720 -60 0 0 {name=p4 lab=k0p}
C {opin.sym} 1380 -60 0 0 {name=p5 lab=k0n}
C {iopin.sym} 1800 -260 0 0 {name=p6 lab=refp}
C {iopin.sym} 1800 120 0 0 {name=p7 lab=refn}
C {iopin.sym} -260 -300 0 1 {name=p8 lab=vddd}
C {iopin.sym} -260 160 0 1 {name=p9 lab=vss}
T {tspc stage 1} -60 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -110 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 0 -155 0 0 {name=l1 lab=s1}
T {stacked pmos at 2x the nmos} 80 -165 0 0 0.2 0.2 {}
T {small input load on the latch} 80 -10 0 0 0.2 0.2 {}
T {tspc stage 2} 260 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -55 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 45 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=ck}
C {lab_wire.sym} 140 -55 0 0 {name=l3 lab=x}
C {lab_wire.sym} 320 -5 0 0 {name=l4 lab=s2}
C {lab_pin.sym} 280 45 0 0 {name=l5 lab=ck}
T {precharge} 400 -215 0 0 0.2 0.2 {}
T {wide stacked pair: the falling} 400 -5 0 0 0.2 0.2 {}
T {output is the slow edge} 400 15 0 0 0.2 0.2 {}
T {tspc stage 3} 580 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -55 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 45 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -55 0 0 {name=l6 lab=ck}
C {lab_wire.sym} 640 -5 0 0 {name=l7 lab=s3}
C {lab_wire.sym} 460 -130 0 0 {name=l8 lab=y}
T {drives the output buffer} 720 -215 0 0 0.2 0.2 {}
T {and the k0n switch} 720 -195 0 0 0.2 0.2 {}
T {output buffer} 900 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -200 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 45 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 780 -130 0 0 {name=l9 lab=qb}
T {drives dout, the dac} 1040 -215 0 0 0.2 0.2 {}
T {drivers and k0p} 1040 -195 0 0 0.2 0.2 {}
T {nmos at half the pmos} 1040 35 0 0 0.2 0.2 {}
T {k0 switches on the reference rails} 1240 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 45 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M12} 1380 -215 0 0 0.2 0.2 {}
T {as M13} 1380 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1310 90 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -200 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 45 0 0 {name=M13 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 90 0 1 {name=l11 lab=vss}
T {nwell on refp:} 1720 -215 0 0 0.2 0.2 {}
T {no body effect} 1720 -195 0 0 0.2 0.2 {}
T {ron under 1 kohm: 1 % of} 1720 20 0 0 0.2 0.2 {}
T {the 70 kohm k0 arm} 1720 40 0 0 0.2 0.2 {}
N 0 -230 0 -250 {}
N 0 -250 0 -300 {}
N 0 -200 10 -200 {}
N 10 -200 10 -250 {}
N 10 -250 0 -250 {}
N 0 -170 0 -140 {}
N 0 -110 10 -110 {}
N 10 -110 10 -200 {}
N 0 -80 0 -55 {}
N 0 -55 0 -30 {}
N 0 30 0 50 {}
N 0 50 0 160 {}
N 0 0 10 0 {}
N 10 0 10 50 {}
N 10 50 0 50 {}
N -60 -110 -40 -110 {}
N -40 -200 -140 -200 {}
N -140 -200 -140 -40 {}
N -140 -40 -140 0 {}
N -140 0 -40 0 {}
N -260 -40 -140 -40 {}
N 320 -230 320 -250 {}
N 320 -250 320 -300 {}
N 320 -200 330 -200 {}
N 330 -200 330 -250 {}
N 330 -250 320 -250 {}
N 320 -170 320 -130 {}
N 320 -130 320 -85 {}
N 0 -55 280 -55 {}
N 320 -25 320 15 {}
N 320 -55 330 -55 {}
N 330 -55 330 45 {}
N 320 75 320 95 {}
N 320 95 320 160 {}
N 320 45 330 45 {}
N 330 45 330 95 {}
N 330 95 320 95 {}
N 640 -230 640 -250 {}
N 640 -250 640 -300 {}
N 640 -200 650 -200 {}
N 650 -200 650 -250 {}
N 650 -250 640 -250 {}
N 640 -170 640 -130 {}
N 640 -130 640 -85 {}
N 640 -25 640 15 {}
N 640 -55 650 -55 {}
N 650 -55 650 45 {}
N 640 75 640 95 {}
N 640 95 640 160 {}
N 640 45 650 45 {}
N 650 45 650 95 {}
N 650 95 640 95 {}
N 320 -130 540 -130 {}
N 600 -200 540 -200 {}
N 540 -200 540 -130 {}
N 540 -130 540 45 {}
N 540 45 600 45 {}
N 960 -230 960 -250 {}
N 960 -250 960 -300 {}
N 960 -200 970 -200 {}
N 970 -200 970 -250 {}
N 970 -250 960 -250 {}
N 960 75 960 95 {}
N 960 95 960 160 {}
N 960 45 970 45 {}
N 970 45 970 95 {}
N 970 95 960 95 {}
N 960 -170 960 -60 {}
N 960 -60 960 0 {}
N 960 0 960 15 {}
N 960 -60 1040 -60 {}
N 640 -130 860 -130 {}
N 920 -200 860 -200 {}
N 860 -200 860 -130 {}
N 860 -130 860 45 {}
N 860 45 920 45 {}
N 1300 -230 1300 -250 {}
N 1300 -250 1300 -260 {}
N 1300 -200 1310 -200 {}
N 1310 -200 1310 -250 {}
N 1310 -250 1300 -250 {}
N 1300 75 1300 120 {}
N 1300 45 1310 45 {}
N 1310 45 1310 90 {}
N 1300 -170 1300 -60 {}
N 1300 -60 1300 15 {}
N 1300 -60 1380 -60 {}
N 860 -130 1200 -130 {}
N 1260 -200 1200 -200 {}
N 1200 -200 1200 -130 {}
N 1200 -130 1200 45 {}
N 1200 45 1260 45 {}
N 1640 -230 1640 -250 {}
N 1640 -250 1640 -260 {}
N 1640 -200 1650 -200 {}
N 1650 -200 1650 -250 {}
N 1650 -250 1640 -250 {}
N 1640 75 1640 120 {}
N 1640 45 1650 45 {}
N 1650 45 1650 90 {}
N 1640 -170 1640 -60 {}
N 1640 -60 1640 0 {}
N 1640 0 1640 15 {}
N 1640 -60 1720 -60 {}
N 960 0 1540 0 {}
N 1600 -200 1540 -200 {}
N 1540 -200 1540 0 {}
N 1540 0 1540 45 {}
N 1540 45 1600 45 {}
N -260 -300 0 -300 {}
N 0 -300 320 -300 {}
N 320 -300 640 -300 {}
N 640 -300 960 -300 {}
N -260 160 0 160 {}
N 0 160 320 160 {}
N 320 160 640 160 {}
N 640 160 960 160 {}
N 1300 -260 1640 -260 {}
N 1640 -260 1800 -260 {}
N 1300 120 1640 120 {}
N 1640 120 1800 120 {}
