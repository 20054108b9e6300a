v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=refp}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=refn}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vcm}
C {opin.sym} -600 -320 0 0 {name=p5 lab=ibo1}
C {opin.sym} -600 -300 0 0 {name=p6 lab=ibo2}
C {opin.sym} -600 -280 0 0 {name=p7 lab=ibq}
C {opin.sym} -600 -260 0 0 {name=p8 lab=ibd}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA input diode} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNP l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {long L: drain 0.2 V above the diode's} 50 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {10 uA diode} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MO1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l14 lab=ibo1}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=vdd}
T {10 uA source, within 3 % over corners} 550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MO2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 520 180 0 0 {name=l18 lab=ibo2}
C {lab_pin.sym} 480 150 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 520 150 0 0 {name=l20 lab=vdd}
T {as MO1} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MO3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l22 lab=ibq}
C {lab_pin.sym} 480 300 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 520 300 0 0 {name=l24 lab=vdd}
T {as MO1} 550 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=MO4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 520 480 0 0 {name=l26 lab=ibd}
C {lab_pin.sym} 480 450 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 520 450 0 0 {name=l28 lab=vdd}
T {as MO1} 550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RCM1 w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 lab=refp}
C {lab_pin.sym} 1000 30 0 0 {name=l30 lab=vcm}
T {100 kOhm: 2.5 uA from the reference} 1030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 150 0 0 {name=RCM2 w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 120 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1000 180 0 0 {name=l32 lab=refn}
T {equal halves: vcm at the mean of refp and refn} 1030 140 0 0 0.2 0.2 {}
