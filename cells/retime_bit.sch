v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=in}
C {opin.sym} -400 -140 0 0 {name=p3 lab=out}
C {opin.sym} -400 -110 0 0 {name=p4 lab=k0p}
C {opin.sym} -400 -80 0 0 {name=p5 lab=k0n}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=refp}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=refn}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vddd}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vss}
T {tspc stage 1} -200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -220 -240 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -240 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} -180 -210 0 0 {name=l4 lab=s1}
T {stacked pmos at 2x the nmos} -150 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -190 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -220 -160 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -180 -160 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} -180 -130 0 0 {name=l8 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 0 {name=l9 lab=x}
C {lab_pin.sym} -220 -80 0 0 {name=l10 lab=in}
C {lab_pin.sym} -180 -80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -180 -50 0 0 {name=l12 lab=vss}
T {small input load on the latch} -150 -90 0 0 0.2 0.2 {}
T {tspc stage 2} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 20 -240 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 20 -210 0 0 {name=l16 lab=y}
T {precharge} 50 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 -160 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 -160 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 -130 0 0 {name=l20 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l21 lab=s2}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 20 -80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l24 lab=vss}
T {wide stacked pair: the falling output is the slow edge} 50 -170 0 0 0.2 0.2 {}
T {tspc stage 3} 200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 180 -240 0 0 {name=l27 lab=y}
C {lab_pin.sym} 220 -240 0 0 {name=l28 lab=vddd}
C {lab_pin.sym} 220 -210 0 0 {name=l29 lab=qb}
T {drives the output buffer and the k0n switch} 250 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 180 -160 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 220 -160 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 220 -130 0 0 {name=l33 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 0 {name=l34 lab=s3}
C {lab_pin.sym} 180 -80 0 0 {name=l35 lab=y}
C {lab_pin.sym} 220 -80 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 220 -50 0 0 {name=l37 lab=vss}
T {output buffer} 400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} 380 -240 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 420 -240 0 0 {name=l40 lab=vddd}
C {lab_pin.sym} 420 -210 0 0 {name=l41 lab=out}
T {drives dout, the dac drivers and k0p} 450 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l42 lab=out}
C {lab_pin.sym} 380 -160 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 420 -160 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 420 -130 0 0 {name=l45 lab=vss}
T {k0 switches on the reference rails} 600 -320 0 0 0.3 0.3 {}
T {nwell on refp: no body effect} 650 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l46 lab=refp}
C {lab_pin.sym} 580 -240 0 0 {name=l47 lab=out}
C {lab_pin.sym} 620 -240 0 0 {name=l48 lab=refp}
C {lab_pin.sym} 620 -210 0 0 {name=l49 lab=k0p}
T {ron under 1 kohm: 1 % of the 70 kohm k0 arm} 650 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=M13 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l50 lab=k0p}
C {lab_pin.sym} 580 -160 0 0 {name=l51 lab=out}
C {lab_pin.sym} 620 -160 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 620 -130 0 0 {name=l53 lab=refn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l54 lab=refp}
C {lab_pin.sym} 780 -240 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 820 -240 0 0 {name=l56 lab=refp}
C {lab_pin.sym} 820 -210 0 0 {name=l57 lab=k0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l58 lab=k0n}
C {lab_pin.sym} 780 -160 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 820 -160 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 820 -130 0 0 {name=l61 lab=refn}
