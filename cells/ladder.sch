v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=refp}
C {ipin.sym} -200 760 0 0 {name=p2 lab=refn}
C {opin.sym} 600 635 0 0 {name=p3 lab=r1p}
C {opin.sym} 600 135 0 0 {name=p4 lab=r1n}
C {opin.sym} 600 545 0 0 {name=p5 lab=r2p}
C {opin.sym} 600 225 0 0 {name=p6 lab=r2n}
C {opin.sym} 600 455 0 0 {name=p7 lab=r3p}
C {opin.sym} 600 315 0 0 {name=p8 lab=r3n}
C {opin.sym} 600 365 0 0 {name=p9 lab=r4p}
C {opin.sym} 600 405 0 0 {name=p10 lab=r4n}
C {opin.sym} 600 275 0 0 {name=p11 lab=r5p}
C {opin.sym} 600 495 0 0 {name=p12 lab=r5n}
C {opin.sym} 600 185 0 0 {name=p13 lab=r6p}
C {opin.sym} 600 585 0 0 {name=p14 lab=r6n}
C {opin.sym} 600 95 0 0 {name=p15 lab=r7p}
C {opin.sym} 600 675 0 0 {name=p16 lab=r7n}
C {iopin.sym} -200 840 0 0 {name=p17 lab=vss}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=Rp1 w=2e-6 l=51.965e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 590 0 0 {name=Rp2 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=Rp3 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 410 0 0 {name=Rp4 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rp5 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 230 0 0 {name=Rp6 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=Rp7 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=Rp8 w=2e-6 l=51.965e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {end segments, 51.965 um} 20 700 0 0 0.18 0.18 {}
T {tap segments, 7.469 um: one step is G LSB / 2} 20 360 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=Rn1 w=2e-6 l=51.965e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 630 0 0 {name=Rn2 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 540 0 0 {name=Rn3 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=Rn4 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=Rn5 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 270 0 0 {name=Rn6 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 180 0 0 {name=Rn7 w=2e-6 l=7.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 90 0 0 {name=Rn8 w=2e-6 l=51.965e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 710 0 760 {lab=refn}
N 0 650 0 620 {lab=r1p}
N 0 560 0 530 {lab=r2p}
N 0 470 0 440 {lab=r3p}
N 0 380 0 350 {lab=r4p}
N 0 290 0 260 {lab=r5p}
N 0 200 0 170 {lab=r6p}
N 0 110 0 80 {lab=r7p}
N 0 20 0 -40 {lab=refp}
N 300 750 300 760 {lab=refn}
N 300 690 300 660 {lab=r7n}
N 300 600 300 570 {lab=r6n}
N 300 510 300 480 {lab=r5n}
N 300 420 300 390 {lab=r4n}
N 300 330 300 300 {lab=r3n}
N 300 240 300 210 {lab=r2n}
N 300 150 300 120 {lab=r1n}
N 300 60 300 -40 {lab=refp}
N -200 -40 300 -40 {lab=refp}
N -200 760 300 760 {lab=refn}
N 0 635 600 635 {lab=r1p}
N 300 135 600 135 {lab=r1n}
N 0 545 600 545 {lab=r2p}
N 300 225 600 225 {lab=r2n}
N 0 455 600 455 {lab=r3p}
N 300 315 600 315 {lab=r3n}
N 0 365 600 365 {lab=r4p}
N 300 405 600 405 {lab=r4n}
N 0 275 600 275 {lab=r5p}
N 300 495 600 495 {lab=r5n}
N 0 185 600 185 {lab=r6p}
N 300 585 600 585 {lab=r6n}
N 0 95 600 95 {lab=r7p}
N 300 675 600 675 {lab=r7n}
T {ladder: two rppd strings between refn and refp, taps at G times the thresholds} -200 -200 0 0 0.3 0.3 {}
T {drawn by cells/draw.py; edit the cell there} -200 -150 0 0 0.2 0.2 {}
