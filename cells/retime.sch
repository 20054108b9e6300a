v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 30 0 0 {name=p1 lab=clk}
C {ipin.sym} 160 -90 0 0 {name=p2 lab=q0}
C {ipin.sym} 620 -90 0 0 {name=p3 lab=q1}
C {ipin.sym} 1080 -90 0 0 {name=p4 lab=q2}
C {ipin.sym} 1540 -90 0 0 {name=p5 lab=q3}
C {ipin.sym} 2000 -90 0 0 {name=p6 lab=q4}
C {ipin.sym} 2460 -90 0 0 {name=p7 lab=q5}
C {ipin.sym} 2920 -90 0 0 {name=p8 lab=q6}
C {opin.sym} 420 -90 0 0 {name=p9 lab=d0}
C {opin.sym} 880 -90 0 0 {name=p10 lab=d1}
C {opin.sym} 1340 -90 0 0 {name=p11 lab=d2}
C {opin.sym} 1800 -90 0 0 {name=p12 lab=d3}
C {opin.sym} 2260 -90 0 0 {name=p13 lab=d4}
C {opin.sym} 2720 -90 0 0 {name=p14 lab=d5}
C {opin.sym} 3180 -90 0 0 {name=p15 lab=d6}
C {opin.sym} 420 -60 0 0 {name=p16 lab=k0p0}
C {opin.sym} 880 -60 0 0 {name=p17 lab=k0p1}
C {opin.sym} 1340 -60 0 0 {name=p18 lab=k0p2}
C {opin.sym} 1800 -60 0 0 {name=p19 lab=k0p3}
C {opin.sym} 2260 -60 0 0 {name=p20 lab=k0p4}
C {opin.sym} 2720 -60 0 0 {name=p21 lab=k0p5}
C {opin.sym} 3180 -60 0 0 {name=p22 lab=k0p6}
C {opin.sym} 420 -30 0 0 {name=p23 lab=k0n0}
C {opin.sym} 880 -30 0 0 {name=p24 lab=k0n1}
C {opin.sym} 1340 -30 0 0 {name=p25 lab=k0n2}
C {opin.sym} 1800 -30 0 0 {name=p26 lab=k0n3}
C {opin.sym} 2260 -30 0 0 {name=p27 lab=k0n4}
C {opin.sym} 2720 -30 0 0 {name=p28 lab=k0n5}
C {opin.sym} 3180 -30 0 0 {name=p29 lab=k0n6}
C {iopin.sym} 160 30 0 1 {name=p30 lab=refp}
C {iopin.sym} 160 60 0 1 {name=p31 lab=refn}
C {iopin.sym} -640 -320 0 1 {name=p32 lab=vddd}
C {iopin.sym} -640 320 0 1 {name=p33 lab=vss}
T {clock buffer, inverting: the register takes the falling edge} -600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -100 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 160 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one stage, 6x: each bit loads it with} -380 -5 0 0 0.2 0.2 {}
T {its master gate and local clock pair} -380 15 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 130 0 0 {name=l3 lab=ck}
C {capa.sym} -160 240 0 0 {name=C1 value=20f m=1}
T {wire estimate, clock line along 7 bits} -140 285 0 0 0.2 0.2 {}
T {seven register bits} 180 -380 0 0 0.3 0.3 {}
C {retime_bit.sym} 300 0 0 0 {name=xb0}
C {retime_bit.sym} 760 0 0 0 {name=xb1}
C {lab_pin.sym} 680 30 0 0 {name=l4 lab=refp}
C {lab_pin.sym} 680 60 0 0 {name=l5 lab=refn}
C {retime_bit.sym} 1220 0 0 0 {name=xb2}
C {lab_pin.sym} 1140 30 0 0 {name=l6 lab=refp}
C {lab_pin.sym} 1140 60 0 0 {name=l7 lab=refn}
C {retime_bit.sym} 1680 0 0 0 {name=xb3}
C {lab_pin.sym} 1600 30 0 0 {name=l8 lab=refp}
C {lab_pin.sym} 1600 60 0 0 {name=l9 lab=refn}
C {retime_bit.sym} 2140 0 0 0 {name=xb4}
C {lab_pin.sym} 2060 30 0 0 {name=l10 lab=refp}
C {lab_pin.sym} 2060 60 0 0 {name=l11 lab=refn}
C {retime_bit.sym} 2600 0 0 0 {name=xb5}
C {lab_pin.sym} 2520 30 0 0 {name=l12 lab=refp}
C {lab_pin.sym} 2520 60 0 0 {name=l13 lab=refn}
C {retime_bit.sym} 3060 0 0 0 {name=xb6}
C {lab_pin.sym} 2980 30 0 0 {name=l14 lab=refp}
C {lab_pin.sym} 2980 60 0 0 {name=l15 lab=refn}
N -600 30 -480 30 {}
N -400 -130 -400 -150 {}
N -400 -150 -400 -320 {}
N -400 -100 -390 -100 {}
N -390 -100 -390 -150 {}
N -390 -150 -400 -150 {}
N -400 190 -400 210 {}
N -400 210 -400 320 {}
N -400 160 -390 160 {}
N -390 160 -390 210 {}
N -390 210 -400 210 {}
N -440 -100 -480 -100 {}
N -480 -100 -480 30 {}
N -480 30 -480 160 {}
N -480 160 -440 160 {}
N -400 -70 -400 90 {}
N -400 90 -400 130 {}
N -400 90 -300 90 {}
N -300 90 -300 180 {}
N -160 180 -160 210 {}
N -160 270 -160 320 {}
N 160 -90 220 -90 {}
N 380 -90 420 -90 {}
N 380 -60 420 -60 {}
N 380 -30 420 -30 {}
N 300 -130 300 -320 {}
N 300 130 300 320 {}
N 220 90 190 90 {}
N 190 90 190 180 {}
N 160 30 220 30 {}
N 160 60 220 60 {}
N 620 -90 680 -90 {}
N 840 -90 880 -90 {}
N 840 -60 880 -60 {}
N 840 -30 880 -30 {}
N 760 -130 760 -320 {}
N 760 130 760 320 {}
N 680 90 650 90 {}
N 650 90 650 180 {}
N 1080 -90 1140 -90 {}
N 1300 -90 1340 -90 {}
N 1300 -60 1340 -60 {}
N 1300 -30 1340 -30 {}
N 1220 -130 1220 -320 {}
N 1220 130 1220 320 {}
N 1140 90 1110 90 {}
N 1110 90 1110 180 {}
N 1540 -90 1600 -90 {}
N 1760 -90 1800 -90 {}
N 1760 -60 1800 -60 {}
N 1760 -30 1800 -30 {}
N 1680 -130 1680 -320 {}
N 1680 130 1680 320 {}
N 1600 90 1570 90 {}
N 1570 90 1570 180 {}
N 2000 -90 2060 -90 {}
N 2220 -90 2260 -90 {}
N 2220 -60 2260 -60 {}
N 2220 -30 2260 -30 {}
N 2140 -130 2140 -320 {}
N 2140 130 2140 320 {}
N 2060 90 2030 90 {}
N 2030 90 2030 180 {}
N 2460 -90 2520 -90 {}
N 2680 -90 2720 -90 {}
N 2680 -60 2720 -60 {}
N 2680 -30 2720 -30 {}
N 2600 -130 2600 -320 {}
N 2600 130 2600 320 {}
N 2520 90 2490 90 {}
N 2490 90 2490 180 {}
N 2920 -90 2980 -90 {}
N 3140 -90 3180 -90 {}
N 3140 -60 3180 -60 {}
N 3140 -30 3180 -30 {}
N 3060 -130 3060 -320 {}
N 3060 130 3060 320 {}
N 2980 90 2950 90 {}
N 2950 90 2950 180 {}
N -640 -320 -400 -320 {}
N -400 -320 300 -320 {}
N 300 -320 760 -320 {}
N 760 -320 1220 -320 {}
N 1220 -320 1680 -320 {}
N 1680 -320 2140 -320 {}
N 2140 -320 2600 -320 {}
N 2600 -320 3060 -320 {}
N -640 320 -400 320 {}
N -400 320 -160 320 {}
N -160 320 300 320 {}
N 300 320 760 320 {}
N 760 320 1220 320 {}
N 1220 320 1680 320 {}
N 1680 320 2140 320 {}
N 2140 320 2600 320 {}
N 2600 320 3060 320 {}
N -300 180 -160 180 {}
N -160 180 190 180 {}
N 190 180 650 180 {}
N 650 180 1110 180 {}
N 1110 180 1570 180 {}
N 1570 180 2030 180 {}
N 2030 180 2490 180 {}
N 2490 180 2950 180 {}
