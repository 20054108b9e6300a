v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1500 0 0 {name=p1 lab=refp}
C {ipin.sym} -200 200 0 0 {name=p2 lab=refn}
C {opin.sym} 520 -100 0 0 {name=p3 lab=r1p}
C {opin.sym} 520 -1250 0 0 {name=p4 lab=r1n}
C {opin.sym} 520 -300 0 0 {name=p5 lab=r2p}
C {opin.sym} 520 -1050 0 0 {name=p6 lab=r2n}
C {opin.sym} 520 -500 0 0 {name=p7 lab=r3p}
C {opin.sym} 520 -850 0 0 {name=p8 lab=r3n}
C {opin.sym} 520 -700 0 0 {name=p9 lab=r4p}
C {opin.sym} 520 -650 0 0 {name=p10 lab=r4n}
C {opin.sym} 520 -900 0 0 {name=p11 lab=r5p}
C {opin.sym} 520 -450 0 0 {name=p12 lab=r5n}
C {opin.sym} 520 -1100 0 0 {name=p13 lab=r6p}
C {opin.sym} 520 -250 0 0 {name=p14 lab=r6n}
C {opin.sym} 520 -1300 0 0 {name=p15 lab=r7p}
C {opin.sym} 520 -50 0 0 {name=p16 lab=r7n}
C {iopin.sym} -200 300 0 0 {name=p17 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rp1 w=2e-6 l=58.706e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 50 0 0 {name=Rn1 w=2e-6 l=58.706e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rp2 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -150 0 0 {name=Rn2 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=Rp3 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -350 0 0 {name=Rn3 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=Rp4 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -550 0 0 {name=Rn4 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=Rp5 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -750 0 0 {name=Rn5 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=Rp6 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -950 0 0 {name=Rn6 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=Rp7 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -1150 0 0 {name=Rn7 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -1400 0 0 {name=Rp8 w=2e-6 l=58.706e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 240 -1350 0 0 {name=Rn8 w=2e-6 l=58.706e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
N 0 30 0 200 {lab=refn}
N 0 -170 0 -30 {lab=r1p}
N 0 -100 520 -100 {lab=r1p}
N 0 -370 0 -230 {lab=r2p}
N 0 -300 520 -300 {lab=r2p}
N 0 -570 0 -430 {lab=r3p}
N 0 -500 520 -500 {lab=r3p}
N 0 -770 0 -630 {lab=r4p}
N 0 -700 520 -700 {lab=r4p}
N 0 -970 0 -830 {lab=r5p}
N 0 -900 520 -900 {lab=r5p}
N 0 -1170 0 -1030 {lab=r6p}
N 0 -1100 520 -1100 {lab=r6p}
N 0 -1370 0 -1230 {lab=r7p}
N 0 -1300 520 -1300 {lab=r7p}
N 0 -1430 0 -1500 {lab=refp}
N 240 80 240 200 {lab=refn}
N 240 -120 240 20 {lab=r7n}
N 240 -50 520 -50 {lab=r7n}
N 240 -320 240 -180 {lab=r6n}
N 240 -250 520 -250 {lab=r6n}
N 240 -520 240 -380 {lab=r5n}
N 240 -450 520 -450 {lab=r5n}
N 240 -720 240 -580 {lab=r4n}
N 240 -650 520 -650 {lab=r4n}
N 240 -920 240 -780 {lab=r3n}
N 240 -850 520 -850 {lab=r3n}
N 240 -1120 240 -980 {lab=r2n}
N 240 -1050 520 -1050 {lab=r2n}
N 240 -1320 240 -1180 {lab=r1n}
N 240 -1250 520 -1250 {lab=r1n}
N 240 -1380 240 -1500 {lab=refp}
N -200 -1500 240 -1500 {lab=refp}
N -200 200 240 200 {lab=refn}
T {end segments 58.706 um: refp - refn less six taps, the outer taps at 3 G LSB} 20 40 0 0 0.2 0.2 {}
T {tap segments 7.469 um (1 kOhm): one step is G LSB / 2 a string} 20 -540 0 0 0.2 0.2 {}
T {p string} -20 -1580 0 0 0.2 0.2 {}
T {n string, half a tap lower} 200 -1580 0 0 0.2 0.2 {}
T {ladder: two rppd strings between refn and refp; taps see only the comparators' reference gates} -200 -1680 0 0 0.3 0.3 {}
