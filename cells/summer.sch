v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -120 920 0 0 {name=p2 lab=inn}
C {ipin.sym} -120 80 0 0 {name=p3 lab=x1p}
C {ipin.sym} -120 1000 0 0 {name=p4 lab=x1n}
C {ipin.sym} -120 160 0 0 {name=p5 lab=x2p}
C {ipin.sym} -120 1080 0 0 {name=p6 lab=x2n}
C {ipin.sym} -120 240 0 0 {name=p7 lab=k0p0}
C {ipin.sym} -120 320 0 0 {name=p8 lab=k0p1}
C {ipin.sym} -120 400 0 0 {name=p9 lab=k0p2}
C {ipin.sym} -120 480 0 0 {name=p10 lab=k0p3}
C {ipin.sym} -120 560 0 0 {name=p11 lab=k0p4}
C {ipin.sym} -120 640 0 0 {name=p12 lab=k0p5}
C {ipin.sym} -120 720 0 0 {name=p13 lab=k0p6}
C {ipin.sym} -120 1160 0 0 {name=p14 lab=k0n0}
C {ipin.sym} -120 1240 0 0 {name=p15 lab=k0n1}
C {ipin.sym} -120 1320 0 0 {name=p16 lab=k0n2}
C {ipin.sym} -120 1400 0 0 {name=p17 lab=k0n3}
C {ipin.sym} -120 1480 0 0 {name=p18 lab=k0n4}
C {ipin.sym} -120 1560 0 0 {name=p19 lab=k0n5}
C {ipin.sym} -120 1640 0 0 {name=p20 lab=k0n6}
C {opin.sym} 1040 760 0 0 {name=p21 lab=sp}
C {opin.sym} 1040 1720 0 0 {name=p22 lab=sn}
C {iopin.sym} -120 1840 0 0 {name=p23 lab=vss}
C {sg13g2_pr/rppd.sym} 60 0 3 0 {name=Rb3p1 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 0 3 0 {name=Rb3p2 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 0 3 0 {name=Rb3p3 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 0 3 0 {name=Rb3p4 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 80 3 0 {name=Rc1p1 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 80 3 0 {name=Rc1p2 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 80 3 0 {name=Rc1p3 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 80 3 0 {name=Rc1p4 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 160 3 0 {name=Rc2p1 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 160 3 0 {name=Rc2p2 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 160 3 0 {name=Rc2p3 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 160 3 0 {name=Rc2p4 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 240 3 0 {name=Rk0b0p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 240 3 0 {name=Rk0b0p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 240 3 0 {name=Rk0b0p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 240 3 0 {name=Rk0b0p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 320 3 0 {name=Rk0b1p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 320 3 0 {name=Rk0b1p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 320 3 0 {name=Rk0b1p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 320 3 0 {name=Rk0b1p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 400 3 0 {name=Rk0b2p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 400 3 0 {name=Rk0b2p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 400 3 0 {name=Rk0b2p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 400 3 0 {name=Rk0b2p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 480 3 0 {name=Rk0b3p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 480 3 0 {name=Rk0b3p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 480 3 0 {name=Rk0b3p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 480 3 0 {name=Rk0b3p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 560 3 0 {name=Rk0b4p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 560 3 0 {name=Rk0b4p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 560 3 0 {name=Rk0b4p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 560 3 0 {name=Rk0b4p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 640 3 0 {name=Rk0b5p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 640 3 0 {name=Rk0b5p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 640 3 0 {name=Rk0b5p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 640 3 0 {name=Rk0b5p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 720 3 0 {name=Rk0b6p1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 720 3 0 {name=Rk0b6p2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 720 3 0 {name=Rk0b6p3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 720 3 0 {name=Rk0b6p4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 920 3 0 {name=Rb3n1 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 920 3 0 {name=Rb3n2 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 920 3 0 {name=Rb3n3 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 920 3 0 {name=Rb3n4 w=1.0e-6 l=4.454e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1000 3 0 {name=Rc1n1 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1000 3 0 {name=Rc1n2 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1000 3 0 {name=Rc1n3 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1000 3 0 {name=Rc1n4 w=1.0e-6 l=3.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1080 3 0 {name=Rc2n1 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1080 3 0 {name=Rc2n2 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1080 3 0 {name=Rc2n3 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1080 3 0 {name=Rc2n4 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1160 3 0 {name=Rk0b0n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1160 3 0 {name=Rk0b0n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1160 3 0 {name=Rk0b0n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1160 3 0 {name=Rk0b0n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1240 3 0 {name=Rk0b1n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1240 3 0 {name=Rk0b1n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1240 3 0 {name=Rk0b1n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1240 3 0 {name=Rk0b1n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1320 3 0 {name=Rk0b2n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1320 3 0 {name=Rk0b2n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1320 3 0 {name=Rk0b2n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1320 3 0 {name=Rk0b2n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1400 3 0 {name=Rk0b3n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1400 3 0 {name=Rk0b3n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1400 3 0 {name=Rk0b3n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1400 3 0 {name=Rk0b3n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1480 3 0 {name=Rk0b4n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1480 3 0 {name=Rk0b4n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1480 3 0 {name=Rk0b4n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1480 3 0 {name=Rk0b4n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1560 3 0 {name=Rk0b5n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1560 3 0 {name=Rk0b5n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1560 3 0 {name=Rk0b5n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1560 3 0 {name=Rk0b5n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 60 1640 3 0 {name=Rk0b6n1 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 1640 3 0 {name=Rk0b6n2 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 1640 3 0 {name=Rk0b6n3 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 540 1640 3 0 {name=Rk0b6n4 w=0.5e-6 l=25.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
N -120 0 30 0 {lab=inp}
N 90 0 190 0 {lab=rb3p_1}
N 250 0 350 0 {lab=rb3p_2}
N 410 0 510 0 {lab=rb3p_3}
N 570 0 840 0 {lab=sp}
N -120 80 30 80 {lab=x1p}
N 90 80 190 80 {lab=rc1p_1}
N 250 80 350 80 {lab=rc1p_2}
N 410 80 510 80 {lab=rc1p_3}
N 570 80 840 80 {lab=sp}
N -120 160 30 160 {lab=x2p}
N 90 160 190 160 {lab=rc2p_1}
N 250 160 350 160 {lab=rc2p_2}
N 410 160 510 160 {lab=rc2p_3}
N 570 160 840 160 {lab=sp}
N -120 240 30 240 {lab=k0p0}
N 90 240 190 240 {lab=rk0b0p_1}
N 250 240 350 240 {lab=rk0b0p_2}
N 410 240 510 240 {lab=rk0b0p_3}
N 570 240 840 240 {lab=sp}
N -120 320 30 320 {lab=k0p1}
N 90 320 190 320 {lab=rk0b1p_1}
N 250 320 350 320 {lab=rk0b1p_2}
N 410 320 510 320 {lab=rk0b1p_3}
N 570 320 840 320 {lab=sp}
N -120 400 30 400 {lab=k0p2}
N 90 400 190 400 {lab=rk0b2p_1}
N 250 400 350 400 {lab=rk0b2p_2}
N 410 400 510 400 {lab=rk0b2p_3}
N 570 400 840 400 {lab=sp}
N -120 480 30 480 {lab=k0p3}
N 90 480 190 480 {lab=rk0b3p_1}
N 250 480 350 480 {lab=rk0b3p_2}
N 410 480 510 480 {lab=rk0b3p_3}
N 570 480 840 480 {lab=sp}
N -120 560 30 560 {lab=k0p4}
N 90 560 190 560 {lab=rk0b4p_1}
N 250 560 350 560 {lab=rk0b4p_2}
N 410 560 510 560 {lab=rk0b4p_3}
N 570 560 840 560 {lab=sp}
N -120 640 30 640 {lab=k0p5}
N 90 640 190 640 {lab=rk0b5p_1}
N 250 640 350 640 {lab=rk0b5p_2}
N 410 640 510 640 {lab=rk0b5p_3}
N 570 640 840 640 {lab=sp}
N -120 720 30 720 {lab=k0p6}
N 90 720 190 720 {lab=rk0b6p_1}
N 250 720 350 720 {lab=rk0b6p_2}
N 410 720 510 720 {lab=rk0b6p_3}
N 570 720 840 720 {lab=sp}
N -120 920 30 920 {lab=inn}
N 90 920 190 920 {lab=rb3n_1}
N 250 920 350 920 {lab=rb3n_2}
N 410 920 510 920 {lab=rb3n_3}
N 570 920 880 920 {lab=sn}
N -120 1000 30 1000 {lab=x1n}
N 90 1000 190 1000 {lab=rc1n_1}
N 250 1000 350 1000 {lab=rc1n_2}
N 410 1000 510 1000 {lab=rc1n_3}
N 570 1000 880 1000 {lab=sn}
N -120 1080 30 1080 {lab=x2n}
N 90 1080 190 1080 {lab=rc2n_1}
N 250 1080 350 1080 {lab=rc2n_2}
N 410 1080 510 1080 {lab=rc2n_3}
N 570 1080 880 1080 {lab=sn}
N -120 1160 30 1160 {lab=k0n0}
N 90 1160 190 1160 {lab=rk0b0n_1}
N 250 1160 350 1160 {lab=rk0b0n_2}
N 410 1160 510 1160 {lab=rk0b0n_3}
N 570 1160 880 1160 {lab=sn}
N -120 1240 30 1240 {lab=k0n1}
N 90 1240 190 1240 {lab=rk0b1n_1}
N 250 1240 350 1240 {lab=rk0b1n_2}
N 410 1240 510 1240 {lab=rk0b1n_3}
N 570 1240 880 1240 {lab=sn}
N -120 1320 30 1320 {lab=k0n2}
N 90 1320 190 1320 {lab=rk0b2n_1}
N 250 1320 350 1320 {lab=rk0b2n_2}
N 410 1320 510 1320 {lab=rk0b2n_3}
N 570 1320 880 1320 {lab=sn}
N -120 1400 30 1400 {lab=k0n3}
N 90 1400 190 1400 {lab=rk0b3n_1}
N 250 1400 350 1400 {lab=rk0b3n_2}
N 410 1400 510 1400 {lab=rk0b3n_3}
N 570 1400 880 1400 {lab=sn}
N -120 1480 30 1480 {lab=k0n4}
N 90 1480 190 1480 {lab=rk0b4n_1}
N 250 1480 350 1480 {lab=rk0b4n_2}
N 410 1480 510 1480 {lab=rk0b4n_3}
N 570 1480 880 1480 {lab=sn}
N -120 1560 30 1560 {lab=k0n5}
N 90 1560 190 1560 {lab=rk0b5n_1}
N 250 1560 350 1560 {lab=rk0b5n_2}
N 410 1560 510 1560 {lab=rk0b5n_3}
N 570 1560 880 1560 {lab=sn}
N -120 1640 30 1640 {lab=k0n6}
N 90 1640 190 1640 {lab=rk0b6n_1}
N 250 1640 350 1640 {lab=rk0b6n_2}
N 410 1640 510 1640 {lab=rk0b6n_3}
N 570 1640 880 1640 {lab=sn}
N 840 0 840 760 {lab=sp}
N 840 760 1040 760 {lab=sp}
N 880 920 880 1720 {lab=sn}
N 880 1720 1040 1720 {lab=sn}
T {b3 = 2.059: 4.86 kOhm an arm, four segments 1 x 4.454 um} 20 -40 0 0 0.2 0.2 {}
T {c1 = 2.970: 3.37 kOhm, four segments 1 x 3.004 um} 20 40 0 0 0.2 0.2 {}
T {c2 = 1.333: 7.50 kOhm, four segments 1 x 7.026 um} 20 120 0 0 0.2 0.2 {}
T {k0 = 1.356: seven arms of 51.6 kOhm, four segments 0.5 x 25.141 um, narrow for low capacitance} 20 200 0 0 0.2 0.2 {}
T {b3 = 2.059: 4.86 kOhm an arm, four segments 1 x 4.454 um} 20 880 0 0 0.2 0.2 {}
T {c1 = 2.970: 3.37 kOhm, four segments 1 x 3.004 um} 20 960 0 0 0.2 0.2 {}
T {c2 = 1.333: 7.50 kOhm, four segments 1 x 7.026 um} 20 1040 0 0 0.2 0.2 {}
T {k0 = 1.356: seven arms of 51.6 kOhm, four segments 0.5 x 25.141 um, narrow for low capacitance} 20 1120 0 0 0.2 0.2 {}
T {arms of four rppd segments each, so that the drawn arm is a distributed RC line as in the circuit} -120 -100 0 0 0.2 0.2 {}
T {summer: b3, c1, c2 and k0 arms of the summing node, R_unit = 10 kOhm for weight 1} -120 -150 0 0 0.3 0.3 {}
