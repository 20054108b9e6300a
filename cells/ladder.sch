v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=refp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=refn}
C {opin.sym} -600 -280 0 0 {name=p3 lab=r1p}
C {opin.sym} -600 -240 0 0 {name=p4 lab=r1n}
C {opin.sym} -600 -200 0 0 {name=p5 lab=r2p}
C {opin.sym} -600 -160 0 0 {name=p6 lab=r2n}
C {opin.sym} -600 -120 0 0 {name=p7 lab=r3p}
C {opin.sym} -600 -80 0 0 {name=p8 lab=r3n}
C {opin.sym} -600 -40 0 0 {name=p9 lab=r4p}
C {opin.sym} -600 0 0 0 {name=p10 lab=r4n}
C {opin.sym} -600 40 0 0 {name=p11 lab=r5p}
C {opin.sym} -600 80 0 0 {name=p12 lab=r5n}
C {opin.sym} -600 120 0 0 {name=p13 lab=r6p}
C {opin.sym} -600 160 0 0 {name=p14 lab=r6n}
C {opin.sym} -600 200 0 0 {name=p15 lab=r7p}
C {opin.sym} -600 240 0 0 {name=p16 lab=r7n}
C {iopin.sym} -600 280 0 0 {name=p17 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rp1 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=refn}
T {300 ohm unit: tap impedance near the preamplifier common mode} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rp2 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=p2}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=p1}
T {300 ohm unit: tap impedance near the preamplifier common mode} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rp3 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=p3}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=p2}
T {300 ohm unit: tap impedance near the preamplifier common mode} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rp4 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=p4}
C {lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=p3}
T {300 ohm unit: tap impedance near the preamplifier common mode} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=Rp5 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=r1p}
C {lab_pin.sym} 1280 30 0 0 {name=l10 sig_type=std_logic lab=p4}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rp6 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 sig_type=std_logic lab=r2p}
C {lab_pin.sym} 1600 30 0 0 {name=l12 sig_type=std_logic lab=r1p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rp7 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 sig_type=std_logic lab=r3p}
C {lab_pin.sym} 0 230 0 0 {name=l14 sig_type=std_logic lab=r2p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=Rp8 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=r4p}
C {lab_pin.sym} 320 230 0 0 {name=l16 sig_type=std_logic lab=r3p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=Rp9 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l17 sig_type=std_logic lab=r5p}
C {lab_pin.sym} 640 230 0 0 {name=l18 sig_type=std_logic lab=r4p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=Rp10 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l19 sig_type=std_logic lab=r6p}
C {lab_pin.sym} 960 230 0 0 {name=l20 sig_type=std_logic lab=r5p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 980 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=Rp11 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l21 sig_type=std_logic lab=r7p}
C {lab_pin.sym} 1280 230 0 0 {name=l22 sig_type=std_logic lab=r6p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=Rp12 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l23 sig_type=std_logic lab=p12}
C {lab_pin.sym} 1600 230 0 0 {name=l24 sig_type=std_logic lab=r7p}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rp13 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=p13}
C {lab_pin.sym} 0 430 0 0 {name=l26 sig_type=std_logic lab=p12}
T {300 ohm unit: tap impedance near the preamplifier common mode} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=Rp14 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l27 sig_type=std_logic lab=p14}
C {lab_pin.sym} 320 430 0 0 {name=l28 sig_type=std_logic lab=p13}
T {300 ohm unit: tap impedance near the preamplifier common mode} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=Rp15 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l29 sig_type=std_logic lab=p15}
C {lab_pin.sym} 640 430 0 0 {name=l30 sig_type=std_logic lab=p14}
T {300 ohm unit: tap impedance near the preamplifier common mode} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=Rp16 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l31 sig_type=std_logic lab=refp}
C {lab_pin.sym} 960 430 0 0 {name=l32 sig_type=std_logic lab=p15}
T {300 ohm unit: tap impedance near the preamplifier common mode} 980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rn1 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 630 0 0 {name=l34 sig_type=std_logic lab=refn}
T {300 ohm unit: tap impedance near the preamplifier common mode} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=Rn2 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 630 0 0 {name=l36 sig_type=std_logic lab=n1}
T {300 ohm unit: tap impedance near the preamplifier common mode} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=Rn3 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 570 0 0 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 640 630 0 0 {name=l38 sig_type=std_logic lab=n2}
T {300 ohm unit: tap impedance near the preamplifier common mode} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=Rn4 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l39 sig_type=std_logic lab=n4}
C {lab_pin.sym} 960 630 0 0 {name=l40 sig_type=std_logic lab=n3}
T {300 ohm unit: tap impedance near the preamplifier common mode} 980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=Rn5 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=l41 sig_type=std_logic lab=r7n}
C {lab_pin.sym} 1280 630 0 0 {name=l42 sig_type=std_logic lab=n4}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=Rn6 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l43 sig_type=std_logic lab=r6n}
C {lab_pin.sym} 1600 630 0 0 {name=l44 sig_type=std_logic lab=r7n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rn7 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l45 sig_type=std_logic lab=r5n}
C {lab_pin.sym} 0 830 0 0 {name=l46 sig_type=std_logic lab=r6n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=Rn8 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l47 sig_type=std_logic lab=r4n}
C {lab_pin.sym} 320 830 0 0 {name=l48 sig_type=std_logic lab=r5n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=Rn9 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l49 sig_type=std_logic lab=r3n}
C {lab_pin.sym} 640 830 0 0 {name=l50 sig_type=std_logic lab=r4n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=Rn10 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 0 {name=l51 sig_type=std_logic lab=r2n}
C {lab_pin.sym} 960 830 0 0 {name=l52 sig_type=std_logic lab=r3n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 980 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 800 0 0 {name=Rn11 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=l53 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 1280 830 0 0 {name=l54 sig_type=std_logic lab=r2n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=Rn12 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l55 sig_type=std_logic lab=n12}
C {lab_pin.sym} 1600 830 0 0 {name=l56 sig_type=std_logic lab=r1n}
T {300 ohm unit: tap impedance near the preamplifier common mode} 1620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rn13 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l57 sig_type=std_logic lab=n13}
C {lab_pin.sym} 0 1030 0 0 {name=l58 sig_type=std_logic lab=n12}
T {300 ohm unit: tap impedance near the preamplifier common mode} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=Rn14 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 0 {name=l59 sig_type=std_logic lab=n14}
C {lab_pin.sym} 320 1030 0 0 {name=l60 sig_type=std_logic lab=n13}
T {300 ohm unit: tap impedance near the preamplifier common mode} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=Rn15 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l61 sig_type=std_logic lab=n15}
C {lab_pin.sym} 640 1030 0 0 {name=l62 sig_type=std_logic lab=n14}
T {300 ohm unit: tap impedance near the preamplifier common mode} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1000 0 0 {name=Rn16 w=2.0e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 970 0 0 {name=l63 sig_type=std_logic lab=refp}
C {lab_pin.sym} 960 1030 0 0 {name=l64 sig_type=std_logic lab=n15}
T {300 ohm unit: tap impedance near the preamplifier common mode} 980 940 0 0 0.2 0.2 {}
