v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 120 0 0 {name=p2 lab=ck}
C {ipin.sym} -520 -80 0 0 {name=p1 lab=in}
C {opin.sym} 2750 -360 0 0 {name=p3 lab=out}
C {opin.sym} 2750 -60 0 0 {name=p4 lab=k0p}
C {opin.sym} 2750 130 0 0 {name=p5 lab=k0n}
C {iopin.sym} 2750 -280 0 0 {name=p6 lab=refp}
C {iopin.sym} 2750 160 0 0 {name=p7 lab=refn}
C {iopin.sym} -520 -320 0 1 {name=p8 lab=vddd}
C {iopin.sym} -520 200 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -110 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -90 40 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 40 0 0 {name=MC2 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -80 0 0 {name=MT2 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=MT1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 -80 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 410 40 0 0 {name=l2 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -110 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 10 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 -200 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 40 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 -200 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 40 0 0 {name=MK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 -200 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 40 0 0 {name=MK4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 -200 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 40 0 0 {name=M13 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -380 -120 0 0 {name=l3 lab=inb}
C {lab_wire.sym} -70 -155 0 0 {name=l4 lab=s1}
C {lab_wire.sym} -70 0 0 0 {name=l5 lab=x}
C {lab_wire.sym} 380 -140 0 0 {name=l6 lab=ckn}
C {lab_wire.sym} 640 -20 0 0 {name=l7 lab=ckp}
C {lab_wire.sym} 740 -155 0 0 {name=l8 lab=s4}
C {lab_wire.sym} 740 55 0 0 {name=l9 lab=s6}
C {lab_wire.sym} 740 -80 0 0 {name=l10 lab=z}
C {lab_wire.sym} 1410 -100 0 0 {name=l11 lab=kz}
C {lab_wire.sym} 1650 -100 0 0 {name=l12 lab=kp}
T {input inverter} -440 -420 0 0 0.3 0.3 {}
T {master} -130 -420 0 0 0.3 0.3 {}
T {local clock pair} 180 -420 0 0 0.3 0.3 {}
T {slave} 660 -420 0 0 0.3 0.3 {}
T {output inverter} 1050 -420 0 0 0.3 0.3 {}
T {k0 drive} 1370 -420 0 0 0.3 0.3 {}
T {k0 switches on the reference rails} 1940 -420 0 0 0.3 0.3 {}
T {open while ck is low} -130 -395 0 0 0.2 0.2 {}
T {open while ck is high} 660 -395 0 0 0.2 0.2 {}
T {small load on} -450 -290 0 0 0.2 0.2 {}
T {the latch output} -450 -270 0 0 0.2 0.2 {}
T {stacked pmos at} -140 -290 0 0 0.2 0.2 {}
T {2x the nmos} -140 -270 0 0 0.2 0.2 {}
T {ckn falls as ckp rises:} 160 -290 0 0 0.2 0.2 {}
T {nmos sized against the gate} 160 -270 0 0 0.2 0.2 {}
T {always on; pmos-heavy} 480 -170 0 0 0.2 0.2 {}
T {so ckp tracks ckn} 480 -150 0 0 0.2 0.2 {}
T {z falls through the nmos pair at} 670 -290 0 0 0.2 0.2 {}
T {ckp, rises through the pmos pair} 670 -270 0 0 0.2 0.2 {}
T {at ckn: one n and one p stage} 670 160 0 0 0.2 0.2 {}
T {to out on either edge} 670 180 0 0 0.2 0.2 {}
T {drives dout, the switch} 1060 -290 0 0 0.2 0.2 {}
T {drivers and the k0 inverters} 1060 -270 0 0 0.2 0.2 {}
T {nmos at half the pmos} 1060 100 0 0 0.2 0.2 {}
T {small: k0 steps with} 1350 -290 0 0 0.2 0.2 {}
T {the dac current} 1350 -270 0 0 0.2 0.2 {}
T {as M12} 1940 -240 0 0 0.2 0.2 {}
T {as M13} 1940 100 0 0 0.2 0.2 {}
T {nwell on refp: no body effect} 2370 -240 0 0 0.2 0.2 {}
T {ron under 1 kohm: 1 % of} 2370 100 0 0 0.2 0.2 {}
T {the 70 kohm k0 arm} 2370 120 0 0 0.2 0.2 {}
N -420 -200 -430 -200 {}
N -420 40 -430 40 {}
N -520 -80 -430 -80 {}
N -430 -200 -430 -80 {}
N -430 -80 -430 40 {}
N -380 -170 -380 -80 {}
N -380 -80 -380 10 {}
N -380 -200 -370 -200 {}
N -380 40 -370 40 {}
N -110 -200 -130 -200 {}
N -110 40 -130 40 {}
N -380 -80 -130 -80 {}
N -130 -200 -130 -80 {}
N -130 -80 -130 40 {}
N -70 -170 -70 -140 {}
N -70 -80 -70 -30 {}
N -70 -30 -70 10 {}
N -110 -110 -120 -110 {}
N -120 -110 -120 120 {}
N -70 -110 -60 -110 {}
N -60 -110 -60 -200 {}
N -70 -200 -60 -200 {}
N -70 40 -60 40 {}
N 200 -200 190 -200 {}
N 200 40 190 40 {}
N 190 -200 190 40 {}
N 190 40 190 120 {}
N 240 -170 240 -140 {}
N 240 -140 240 -80 {}
N 240 -80 240 10 {}
N 240 -200 250 -200 {}
N 240 40 250 40 {}
N 460 -110 460 -130 {}
N 460 -130 400 -130 {}
N 400 -130 400 0 {}
N 460 10 460 0 {}
N 460 0 400 0 {}
N 400 0 400 120 {}
N 460 -50 460 -20 {}
N 460 -20 500 -20 {}
N 460 70 460 90 {}
N 460 90 500 90 {}
N 500 90 500 -20 {}
N 420 -80 410 -80 {}
N 420 40 410 40 {}
N 460 -80 470 -80 {}
N 470 -80 470 -260 {}
N 470 -260 250 -260 {}
N 250 -260 250 -200 {}
N 460 40 470 40 {}
N 470 40 470 150 {}
N 470 150 250 150 {}
N 250 150 250 40 {}
N 740 -170 740 -140 {}
N 740 40 740 70 {}
N 740 -80 740 -50 {}
N 740 -50 740 -20 {}
N 500 -20 670 -20 {}
N 670 -20 670 10 {}
N 670 10 700 10 {}
N 240 -140 650 -140 {}
N 650 -140 650 -110 {}
N 650 -110 700 -110 {}
N -70 -30 630 -30 {}
N 630 -30 630 -200 {}
N 630 -200 700 -200 {}
N 630 -30 630 100 {}
N 630 100 700 100 {}
N 740 130 740 200 {}
N 740 -110 750 -110 {}
N 750 -110 750 -200 {}
N 740 -200 750 -200 {}
N 750 -200 750 -320 {}
N 740 10 750 10 {}
N 750 10 750 100 {}
N 740 100 750 100 {}
N 750 100 750 200 {}
N 1090 -200 1080 -200 {}
N 1090 40 1080 40 {}
N 740 -50 1080 -50 {}
N 1080 -200 1080 -50 {}
N 1080 -50 1080 40 {}
N 1130 -170 1130 -60 {}
N 1130 -60 1130 10 {}
N 1130 -200 1140 -200 {}
N 1130 40 1140 40 {}
N 1130 -60 1210 -60 {}
N 1210 -60 1210 -360 {}
N 1210 -360 2750 -360 {}
N 1370 -200 1360 -200 {}
N 1370 40 1360 40 {}
N 1210 -60 1360 -60 {}
N 1360 -200 1360 -60 {}
N 1360 -60 1360 40 {}
N 1410 -170 1410 -60 {}
N 1410 -60 1410 10 {}
N 1610 -200 1600 -200 {}
N 1610 40 1600 40 {}
N 1410 -60 1600 -60 {}
N 1600 -200 1600 -60 {}
N 1600 -60 1600 40 {}
N 1650 -170 1650 -60 {}
N 1650 -60 1650 10 {}
N 1410 -200 1420 -200 {}
N 1410 40 1420 40 {}
N 1650 -200 1660 -200 {}
N 1650 40 1660 40 {}
N 1410 -60 1450 -60 {}
N 1450 -60 1450 130 {}
N 1450 130 1970 130 {}
N 1970 130 1970 40 {}
N 1980 -200 1970 -200 {}
N 1980 40 1970 40 {}
N 1970 -200 1970 40 {}
N 1650 -60 1690 -60 {}
N 1690 -60 1690 -130 {}
N 1690 -130 2400 -130 {}
N 2400 -130 2400 -200 {}
N 2410 -200 2400 -200 {}
N 2410 40 2400 40 {}
N 2400 -200 2400 -130 {}
N 2400 -130 2400 40 {}
N 2020 -170 2020 -20 {}
N 2020 -20 2020 10 {}
N 2020 -20 2080 -20 {}
N 2080 -20 2080 130 {}
N 2080 130 2750 130 {}
N 2450 -170 2450 -60 {}
N 2450 -60 2450 10 {}
N 2450 -60 2750 -60 {}
N 2020 -230 2020 -280 {}
N 2020 -200 2030 -200 {}
N 2030 -200 2030 -280 {}
N 2450 -230 2450 -280 {}
N 2450 -200 2460 -200 {}
N 2460 -200 2460 -280 {}
N 2020 -280 2030 -280 {}
N 2030 -280 2450 -280 {}
N 2450 -280 2460 -280 {}
N 2460 -280 2750 -280 {}
N 2020 70 2020 160 {}
N 2020 160 2450 160 {}
N 2450 70 2450 160 {}
N 2450 160 2750 160 {}
N 2020 40 2030 40 {}
N 2030 40 2030 200 {}
N 2450 40 2460 40 {}
N 2460 40 2460 200 {}
N -380 -230 -380 -320 {}
N -370 -200 -370 -320 {}
N -70 -230 -70 -320 {}
N -60 -200 -60 -320 {}
N 240 -230 240 -320 {}
N 250 -200 250 -320 {}
N 740 -230 740 -320 {}
N 1130 -230 1130 -320 {}
N 1140 -200 1140 -320 {}
N 1410 -230 1410 -320 {}
N 1650 -230 1650 -320 {}
N 1420 -200 1420 -320 {}
N 1660 -200 1660 -320 {}
N -520 -320 -380 -320 {}
N -380 -320 -370 -320 {}
N -370 -320 -70 -320 {}
N -70 -320 -60 -320 {}
N -60 -320 240 -320 {}
N 240 -320 250 -320 {}
N 250 -320 740 -320 {}
N 740 -320 1130 -320 {}
N 1130 -320 1140 -320 {}
N 1140 -320 1410 -320 {}
N 1410 -320 1420 -320 {}
N 1420 -320 1650 -320 {}
N 1650 -320 1660 -320 {}
N -380 70 -380 200 {}
N -370 40 -370 200 {}
N -70 70 -70 200 {}
N -60 40 -60 200 {}
N 240 70 240 200 {}
N 250 40 250 200 {}
N 1130 70 1130 200 {}
N 1140 40 1140 200 {}
N 1410 70 1410 200 {}
N 1650 70 1650 200 {}
N 1420 40 1420 200 {}
N 1660 40 1660 200 {}
N -520 200 -380 200 {}
N -380 200 -370 200 {}
N -370 200 -70 200 {}
N -70 200 -60 200 {}
N -60 200 240 200 {}
N 240 200 250 200 {}
N 250 200 740 200 {}
N 740 200 750 200 {}
N 750 200 1130 200 {}
N 1130 200 1140 200 {}
N 1140 200 1410 200 {}
N 1410 200 1420 200 {}
N 1420 200 1650 200 {}
N 1650 200 1660 200 {}
N 1660 200 2030 200 {}
N 2030 200 2460 200 {}
N 750 -320 740 -320 {}
N -520 120 -120 120 {}
N -120 120 190 120 {}
N 190 120 400 120 {}
