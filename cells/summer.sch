v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -80 840 0 0 {name=p2 lab=inn}
C {ipin.sym} -80 80 0 0 {name=p3 lab=x1p}
C {ipin.sym} -80 920 0 0 {name=p4 lab=x1n}
C {ipin.sym} -80 160 0 0 {name=p5 lab=x2p}
C {ipin.sym} -80 1000 0 0 {name=p6 lab=x2n}
C {ipin.sym} -80 240 0 0 {name=p7 lab=k0p0}
C {ipin.sym} -80 320 0 0 {name=p8 lab=k0p1}
C {ipin.sym} -80 400 0 0 {name=p9 lab=k0p2}
C {ipin.sym} -80 480 0 0 {name=p10 lab=k0p3}
C {ipin.sym} -80 560 0 0 {name=p11 lab=k0p4}
C {ipin.sym} -80 640 0 0 {name=p12 lab=k0p5}
C {ipin.sym} -80 720 0 0 {name=p13 lab=k0p6}
C {ipin.sym} -80 1080 0 0 {name=p14 lab=k0n0}
C {ipin.sym} -80 1160 0 0 {name=p15 lab=k0n1}
C {ipin.sym} -80 1240 0 0 {name=p16 lab=k0n2}
C {ipin.sym} -80 1320 0 0 {name=p17 lab=k0n3}
C {ipin.sym} -80 1400 0 0 {name=p18 lab=k0n4}
C {ipin.sym} -80 1480 0 0 {name=p19 lab=k0n5}
C {ipin.sym} -80 1560 0 0 {name=p20 lab=k0n6}
C {opin.sym} 1000 1640 0 0 {name=p21 lab=sp}
C {opin.sym} 1000 1680 0 0 {name=p22 lab=sn}
C {iopin.sym} -80 1760 0 0 {name=p23 lab=vss}
C {sg13g2_pr/rppd.sym} 30 0 3 0 {name=Rb3p1 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 0 3 0 {name=Rb3p2 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 0 3 0 {name=Rb3p3 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 0 3 0 {name=Rb3p4 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {b3 = 2.213: 4.52 kOhm per side} 10 -36 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 80 3 0 {name=Rc1p1 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 80 3 0 {name=Rc1p2 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 80 3 0 {name=Rc1p3 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 80 3 0 {name=Rc1p4 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {c1 = 3.067: 3.26 kOhm} 10 44 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 160 3 0 {name=Rc2p1 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 160 3 0 {name=Rc2p2 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 160 3 0 {name=Rc2p3 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 160 3 0 {name=Rc2p4 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {c2 = 1.333: 7.50 kOhm} 10 124 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 240 3 0 {name=Rk0b0p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 240 3 0 {name=Rk0b0p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 240 3 0 {name=Rk0b0p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 240 3 0 {name=Rk0b0p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 204 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 320 3 0 {name=Rk0b1p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 320 3 0 {name=Rk0b1p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 320 3 0 {name=Rk0b1p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 320 3 0 {name=Rk0b1p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 284 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 400 3 0 {name=Rk0b2p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 400 3 0 {name=Rk0b2p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 400 3 0 {name=Rk0b2p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 400 3 0 {name=Rk0b2p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 364 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 480 3 0 {name=Rk0b3p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 480 3 0 {name=Rk0b3p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 480 3 0 {name=Rk0b3p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 480 3 0 {name=Rk0b3p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 444 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 560 3 0 {name=Rk0b4p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 560 3 0 {name=Rk0b4p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 560 3 0 {name=Rk0b4p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 560 3 0 {name=Rk0b4p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 524 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 640 3 0 {name=Rk0b5p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 640 3 0 {name=Rk0b5p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 640 3 0 {name=Rk0b5p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 640 3 0 {name=Rk0b5p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 604 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 720 3 0 {name=Rk0b6p1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 720 3 0 {name=Rk0b6p2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 720 3 0 {name=Rk0b6p3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 720 3 0 {name=Rk0b6p4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 684 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 840 3 0 {name=Rb3n1 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 840 3 0 {name=Rb3n2 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 840 3 0 {name=Rb3n3 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 840 3 0 {name=Rb3n4 w=1.0e-6 l=4.124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {b3 = 2.213: 4.52 kOhm per side} 10 804 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 920 3 0 {name=Rc1n1 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 920 3 0 {name=Rc1n2 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 920 3 0 {name=Rc1n3 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 920 3 0 {name=Rc1n4 w=1.0e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {c1 = 3.067: 3.26 kOhm} 10 884 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1000 3 0 {name=Rc2n1 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1000 3 0 {name=Rc2n2 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1000 3 0 {name=Rc2n3 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1000 3 0 {name=Rc2n4 w=1.0e-6 l=7.026e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {c2 = 1.333: 7.50 kOhm} 10 964 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1080 3 0 {name=Rk0b0n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1080 3 0 {name=Rk0b0n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1080 3 0 {name=Rk0b0n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1080 3 0 {name=Rk0b0n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1044 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1160 3 0 {name=Rk0b1n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1160 3 0 {name=Rk0b1n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1160 3 0 {name=Rk0b1n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1160 3 0 {name=Rk0b1n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1124 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1240 3 0 {name=Rk0b2n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1240 3 0 {name=Rk0b2n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1240 3 0 {name=Rk0b2n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1240 3 0 {name=Rk0b2n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1204 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1320 3 0 {name=Rk0b3n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1320 3 0 {name=Rk0b3n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1320 3 0 {name=Rk0b3n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1320 3 0 {name=Rk0b3n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1284 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1400 3 0 {name=Rk0b4n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1400 3 0 {name=Rk0b4n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1400 3 0 {name=Rk0b4n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1400 3 0 {name=Rk0b4n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1364 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1480 3 0 {name=Rk0b5n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1480 3 0 {name=Rk0b5n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1480 3 0 {name=Rk0b5n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1480 3 0 {name=Rk0b5n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1444 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 30 1560 3 0 {name=Rk0b6n1 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 1560 3 0 {name=Rk0b6n2 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 1560 3 0 {name=Rk0b6n3 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 510 1560 3 0 {name=Rk0b6n4 w=0.5e-6 l=22.397e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {k0 = 1.520: seven arms of 46.1 kOhm, 0.5 um wide for low capacitance} 10 1524 0 0 0.16 0.16 {}
N -80 0 0 0 {lab=inp}
N 60 0 160 0 {lab=b3p_1}
N 220 0 320 0 {lab=b3p_2}
N 380 0 480 0 {lab=b3p_3}
N 540 0 760 0 {lab=sp}
N -80 80 0 80 {lab=x1p}
N 60 80 160 80 {lab=c1p_1}
N 220 80 320 80 {lab=c1p_2}
N 380 80 480 80 {lab=c1p_3}
N 540 80 760 80 {lab=sp}
N -80 160 0 160 {lab=x2p}
N 60 160 160 160 {lab=c2p_1}
N 220 160 320 160 {lab=c2p_2}
N 380 160 480 160 {lab=c2p_3}
N 540 160 760 160 {lab=sp}
N -80 240 0 240 {lab=k0p0}
N 60 240 160 240 {lab=k0b0p_1}
N 220 240 320 240 {lab=k0b0p_2}
N 380 240 480 240 {lab=k0b0p_3}
N 540 240 760 240 {lab=sp}
N -80 320 0 320 {lab=k0p1}
N 60 320 160 320 {lab=k0b1p_1}
N 220 320 320 320 {lab=k0b1p_2}
N 380 320 480 320 {lab=k0b1p_3}
N 540 320 760 320 {lab=sp}
N -80 400 0 400 {lab=k0p2}
N 60 400 160 400 {lab=k0b2p_1}
N 220 400 320 400 {lab=k0b2p_2}
N 380 400 480 400 {lab=k0b2p_3}
N 540 400 760 400 {lab=sp}
N -80 480 0 480 {lab=k0p3}
N 60 480 160 480 {lab=k0b3p_1}
N 220 480 320 480 {lab=k0b3p_2}
N 380 480 480 480 {lab=k0b3p_3}
N 540 480 760 480 {lab=sp}
N -80 560 0 560 {lab=k0p4}
N 60 560 160 560 {lab=k0b4p_1}
N 220 560 320 560 {lab=k0b4p_2}
N 380 560 480 560 {lab=k0b4p_3}
N 540 560 760 560 {lab=sp}
N -80 640 0 640 {lab=k0p5}
N 60 640 160 640 {lab=k0b5p_1}
N 220 640 320 640 {lab=k0b5p_2}
N 380 640 480 640 {lab=k0b5p_3}
N 540 640 760 640 {lab=sp}
N -80 720 0 720 {lab=k0p6}
N 60 720 160 720 {lab=k0b6p_1}
N 220 720 320 720 {lab=k0b6p_2}
N 380 720 480 720 {lab=k0b6p_3}
N 540 720 760 720 {lab=sp}
N -80 840 0 840 {lab=inn}
N 60 840 160 840 {lab=b3n_1}
N 220 840 320 840 {lab=b3n_2}
N 380 840 480 840 {lab=b3n_3}
N 540 840 840 840 {lab=sn}
N -80 920 0 920 {lab=x1n}
N 60 920 160 920 {lab=c1n_1}
N 220 920 320 920 {lab=c1n_2}
N 380 920 480 920 {lab=c1n_3}
N 540 920 840 920 {lab=sn}
N -80 1000 0 1000 {lab=x2n}
N 60 1000 160 1000 {lab=c2n_1}
N 220 1000 320 1000 {lab=c2n_2}
N 380 1000 480 1000 {lab=c2n_3}
N 540 1000 840 1000 {lab=sn}
N -80 1080 0 1080 {lab=k0n0}
N 60 1080 160 1080 {lab=k0b0n_1}
N 220 1080 320 1080 {lab=k0b0n_2}
N 380 1080 480 1080 {lab=k0b0n_3}
N 540 1080 840 1080 {lab=sn}
N -80 1160 0 1160 {lab=k0n1}
N 60 1160 160 1160 {lab=k0b1n_1}
N 220 1160 320 1160 {lab=k0b1n_2}
N 380 1160 480 1160 {lab=k0b1n_3}
N 540 1160 840 1160 {lab=sn}
N -80 1240 0 1240 {lab=k0n2}
N 60 1240 160 1240 {lab=k0b2n_1}
N 220 1240 320 1240 {lab=k0b2n_2}
N 380 1240 480 1240 {lab=k0b2n_3}
N 540 1240 840 1240 {lab=sn}
N -80 1320 0 1320 {lab=k0n3}
N 60 1320 160 1320 {lab=k0b3n_1}
N 220 1320 320 1320 {lab=k0b3n_2}
N 380 1320 480 1320 {lab=k0b3n_3}
N 540 1320 840 1320 {lab=sn}
N -80 1400 0 1400 {lab=k0n4}
N 60 1400 160 1400 {lab=k0b4n_1}
N 220 1400 320 1400 {lab=k0b4n_2}
N 380 1400 480 1400 {lab=k0b4n_3}
N 540 1400 840 1400 {lab=sn}
N -80 1480 0 1480 {lab=k0n5}
N 60 1480 160 1480 {lab=k0b5n_1}
N 220 1480 320 1480 {lab=k0b5n_2}
N 380 1480 480 1480 {lab=k0b5n_3}
N 540 1480 840 1480 {lab=sn}
N -80 1560 0 1560 {lab=k0n6}
N 60 1560 160 1560 {lab=k0b6n_1}
N 220 1560 320 1560 {lab=k0b6n_2}
N 380 1560 480 1560 {lab=k0b6n_3}
N 540 1560 840 1560 {lab=sn}
N 760 0 760 1640 {lab=sp}
N 760 1640 1000 1640 {lab=sp}
N 840 840 840 1680 {lab=sn}
N 840 1680 1000 1680 {lab=sn}
T {summer: rppd arms into the summing node, four segments each} -80 -160 0 0 0.3 0.3 {}
T {drawn by cells/draw.py; edit the cell there} -80 -110 0 0 0.2 0.2 {}
