v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=refp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=refn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=rep}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=sense}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=mir}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=msense}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=md}
C {opin.sym} -600 -260 0 0 {name=p8 lab=ng}
C {opin.sym} -600 -240 0 0 {name=p9 lab=pg}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=ib}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vss}
T {bias from ib} -300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MIB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -280 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -320 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vss}
T {10 uA diode, 1.25 uA/um so the tails below it keep their Vdsat low} -250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MNB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 0 {name=l5 lab=pb}
C {lab_pin.sym} -280 180 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 150 0 0 {name=l7 lab=ib}
C {lab_pin.sym} -280 150 0 0 {name=l8 lab=vss}
T {10 uA to the pmos diode} -250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=MPB l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -280 330 0 0 {name=l10 lab=pb}
C {lab_pin.sym} -320 300 0 0 {name=l11 lab=pb}
C {lab_pin.sym} -280 300 0 0 {name=l12 lab=vdd}
T {10 uA diode} -250 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 450 0 0 {name=MT1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 420 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -280 480 0 0 {name=l14 lab=t1}
C {lab_pin.sym} -320 450 0 0 {name=l15 lab=pb}
C {lab_pin.sym} -280 450 0 0 {name=l16 lab=vdd}
T {20 uA tail for 16 nV/rtHz, wide for its Vdsat at slow_cold} -250 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MT2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l17 lab=t2}
C {lab_pin.sym} -280 630 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -320 600 0 0 {name=l19 lab=ib}
C {lab_pin.sym} -280 600 0 0 {name=l20 lab=vss}
T {10 uA tail: slews the 30 pF unit gate line at power-up, holds it against switching kicks} -250 580 0 0 0.2 0.2 {}
T {replica amplifier} 300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1A l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 320 30 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vdd}
T {pmos pair: inputs at 0.35 V; 0.35 mV offset sigma} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M1B l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 320 180 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 280 150 0 0 {name=l27 lab=refn}
C {lab_pin.sym} 320 150 0 0 {name=l28 lab=vdd}
T {as M1A} 350 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1C l=6u w=4.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
T {current density of MREP: both pair drains sit at its gate voltage} 350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M1D l=6u w=4.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l33 lab=ng}
C {lab_pin.sym} 320 480 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 280 450 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 320 450 0 0 {name=l36 lab=vss}
T {as M1C} 350 430 0 0 0.2 0.2 {}
T {replica} 900 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=RREP1 w=2e-6 l=286e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=lr1 lab=refp}
C {lab_pin.sym} 900 30 0 0 {name=lr2 lab=rep1}
C {sg13g2_pr/rsil.sym} 960 0 0 0 {name=RREP2 w=2e-6 l=286e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=lr3 lab=rep1}
C {lab_pin.sym} 960 30 0 0 {name=lr4 lab=rep2}
C {sg13g2_pr/rsil.sym} 1020 0 0 0 {name=RREP3 w=2e-6 l=286e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=lr5 lab=rep2}
C {lab_pin.sym} 1020 30 0 0 {name=lr6 lab=rep3}
C {sg13g2_pr/rsil.sym} 1080 0 0 0 {name=RREP4 w=2e-6 l=286e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=lr7 lab=rep3}
C {lab_pin.sym} 1080 30 0 0 {name=lr8 lab=rep}
T {4 x 1 kOhm, the segments of the integrator's Rin} 930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MREP l=6u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=rep}
C {lab_pin.sym} 920 230 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 920 200 0 0 {name=l42 lab=vss}
T {7 I_u at 0.35 V drain, 0.26 V Vdsat at slow_cold} 950 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MMIR l=6u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l43 lab=mir}
C {lab_pin.sym} 920 380 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 880 350 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 920 350 0 0 {name=l46 lab=vss}
T {I_u, two fingers of MREP, drain held at 0.35 V too} 950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 550 0 0 {name=RS w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 520 0 0 {name=l47 lab=md}
C {lab_pin.sym} 900 580 0 0 {name=l48 lab=mir}
T {15.5 kOhm lifts the master drain to the unit drains} 930 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 700 0 0 {name=RMX w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 670 0 0 {name=l49 lab=mir}
C {lab_pin.sym} 900 730 0 0 {name=l50 lab=refn}
T {22 kOhm: pole of mir above the loop's crossover with the 10 uA tail} 930 690 0 0 0.2 0.2 {}
T {master amplifier} 1500 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2A l=8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l51 lab=a2}
C {lab_pin.sym} 1520 30 0 0 {name=l52 lab=t2}
C {lab_pin.sym} 1480 0 0 0 {name=l53 lab=msense}
C {lab_pin.sym} 1520 0 0 0 {name=l54 lab=vss}
T {long nmos pair, low threshold: lifts its tail node off ground; pg sits at 0.33 to 0.75 V} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M2B l=8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 1520 180 0 0 {name=l56 lab=t2}
C {lab_pin.sym} 1480 150 0 0 {name=l57 lab=refn}
C {lab_pin.sym} 1520 150 0 0 {name=l58 lab=vss}
T {as M2A} 1550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M2C l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1520 330 0 0 {name=l60 lab=a2}
C {lab_pin.sym} 1480 300 0 0 {name=l61 lab=a2}
C {lab_pin.sym} 1520 300 0 0 {name=l62 lab=vdd}
T {near the unit current density: load sits at the pg level} 1550 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=M2D l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1480 450 0 0 {name=l65 lab=a2}
C {lab_pin.sym} 1520 450 0 0 {name=l66 lab=vdd}
T {as M2C} 1550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MCG l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 630 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=ng}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=vss}
T {nmos cap in place of the sink gates: replica loop margin} 350 580 0 0 0.2 0.2 {}
