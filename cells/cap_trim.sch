v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vg}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=trim2}
C {iopin.sym} -400 -90 0 0 {name=p6 lab=vss}
T {fixed part} 0 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vg}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=out}
T {0.2713 pF unit, bottom plate on out} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=C2 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 360 -170 0 0 {name=l4 lab=out}
T {0.2713 pF unit, bottom plate on out} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 0 {name=C3 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 720 -170 0 0 {name=l6 lab=out}
T {0.2713 pF unit, bottom plate on out} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -200 0 0 {name=C4 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -230 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 1080 -170 0 0 {name=l8 lab=out}
T {0.2713 pF unit, bottom plate on out} 1120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -200 0 0 {name=C5 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -230 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 1440 -170 0 0 {name=l10 lab=out}
T {0.2713 pF unit, bottom plate on out} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C6 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l11 lab=vg}
C {lab_pin.sym} 1800 -170 0 0 {name=l12 lab=out}
T {0.2713 pF unit, bottom plate on out} 1840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 -200 0 0 {name=C7 model=cap_cmim w=9.615u l=9.615u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -230 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 2160 -170 0 0 {name=l14 lab=out}
T {0.14 pF: fixed part 6.517 units} 2200 -260 0 0 0.2 0.2 {}
T {binary units} 0 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C8 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l15 lab=x0}
C {lab_pin.sym} 0 90 0 0 {name=l16 lab=out}
T {lsb unit, 0.2713 pF} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 60 0 0 {name=C9 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 360 90 0 0 {name=l18 lab=out}
T {two units} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 60 0 0 {name=C10 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 720 90 0 0 {name=l20 lab=out}
T {two units} 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 60 0 0 {name=C11 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 1080 90 0 0 {name=l22 lab=out}
T {four units} 1120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 60 0 0 {name=C12 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 30 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 1440 90 0 0 {name=l24 lab=out}
T {four units} 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 60 0 0 {name=C13 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 30 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 1800 90 0 0 {name=l26 lab=out}
T {four units} 1840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 60 0 0 {name=C14 model=cap_cmim w=13.395u l=13.395u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 30 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 2160 90 0 0 {name=l28 lab=out}
T {four units} 2200 0 0 0 0.2 0.2 {}
T {switches on the virtual-ground side} 0 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1 l=0.7u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=x0}
C {lab_pin.sym} -20 320 0 1 {name=l30 lab=trim0}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=vss}
T {L = 0.7 um for low vth, 1/4 of the msb switch} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M2 l=0.7u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 340 320 0 1 {name=l34 lab=trim1}
C {lab_pin.sym} 380 350 0 0 {name=l35 lab=vg}
C {lab_pin.sym} 380 320 0 0 {name=l36 lab=vss}
T {half of the msb switch} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=M3 l=0.7u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 700 320 0 1 {name=l38 lab=trim2}
C {lab_pin.sym} 740 350 0 0 {name=l39 lab=vg}
C {lab_pin.sym} 740 320 0 0 {name=l40 lab=vss}
T {224 ohm at ss, 0 C, gate at 1.08 V} 760 260 0 0 0.2 0.2 {}
