v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -20 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 20 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 60 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 140 0 0 {name=p5 lab=clk}
C {opin.sym} 2500 -60 0 0 {name=p6 lab=q}
C {ipin.sym} -400 340 0 0 {name=p7 lab=nb}
C {iopin.sym} -400 -500 0 0 {name=p8 lab=vdd}
C {iopin.sym} 900 -500 0 0 {name=p9 lab=vddd}
C {iopin.sym} -400 420 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=Ro1 w=2e-6 l=33.243e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=Ro2 w=2e-6 l=33.243e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=Rd2 w=2e-6 l=17.144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=Rd3 w=2e-6 l=17.144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=Rd1 w=2e-6 l=17.144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=Rd4 w=2e-6 l=17.144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mt1 l=2u w=42u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mt2 l=2u w=42u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=Ml1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=Ml2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 280 0 0 {name=Ml0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Ml3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=Ml4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=Ml5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -320 0 0 {name=Ml6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -320 0 0 {name=Mr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -320 0 0 {name=Mr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -320 0 0 {name=Mr3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -320 0 0 {name=Mr4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -140 0 0 {name=Mi1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -20 0 0 {name=Mi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mi3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=Mi4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=Ms1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=Ms2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -20 0 0 {name=Ms3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -20 0 0 {name=Ms4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 140 0 0 {name=Ms5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=Ms6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 370 0 0 {name=Ms7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 370 0 0 {name=Ms8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -60 0 1 {name=n1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -360 -20 0 1 {name=n2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -360 20 0 1 {name=n3 sig_type=std_logic lab=refp}
C {lab_pin.sym} -360 60 0 1 {name=n4 sig_type=std_logic lab=refn}
C {lab_pin.sym} -360 140 0 1 {name=n5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 0 0 0 {name=n6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 0 0 1 {name=n7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=n8 sig_type=std_logic lab=refp}
C {lab_pin.sym} 340 0 0 1 {name=n9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=n10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 0 0 1 {name=n11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=n12 sig_type=std_logic lab=refn}
C {lab_pin.sym} 740 0 0 1 {name=n13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 260 -150 0 0 {name=l14 sig_type=std_logic lab=lp}
C {lab_wire.sym} 660 -150 0 0 {name=l15 sig_type=std_logic lab=ln}
C {lab_wire.sym} 420 180 0 0 {name=l16 sig_type=std_logic lab=ts}
C {lab_wire.sym} 420 210 0 0 {name=l17 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1210 280 0 0 {name=n18 sig_type=std_logic lab=clk}
C {lab_wire.sym} 1340 180 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 100 0 1 {name=n20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 100 0 1 {name=n21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1120 20 0 0 {name=l22 sig_type=std_logic lab=da}
C {lab_wire.sym} 1420 20 0 0 {name=l23 sig_type=std_logic lab=db}
C {lab_wire.sym} 1120 -180 0 0 {name=l24 sig_type=std_logic lab=xl}
C {lab_wire.sym} 1420 -180 0 0 {name=l25 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1140 -100 0 1 {name=n26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -100 0 1 {name=n27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -320 0 0 {name=n28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 -250 0 1 {name=n29 sig_type=std_logic lab=da}
C {lab_pin.sym} 1650 -320 0 0 {name=n30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1710 -250 0 1 {name=n31 sig_type=std_logic lab=db}
C {lab_pin.sym} 1780 -320 0 0 {name=n32 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 -250 0 1 {name=n33 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1910 -320 0 0 {name=n34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1970 -250 0 1 {name=n35 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2120 -190 0 1 {name=n36 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 30 0 1 {name=n37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=n38 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 370 0 1 {name=n39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 -80 0 0 {name=n40 sig_type=std_logic lab=xl}
C {lab_pin.sym} 2040 260 0 0 {name=n41 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2340 -180 0 1 {name=n42 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2320 30 0 1 {name=n43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 30 0 1 {name=n44 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2320 -240 0 0 {name=l45 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2260 -300 0 0 {name=n46 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2260 -20 0 0 {name=n47 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2260 -180 0 0 {name=n48 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2380 -20 0 0 {name=n49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2340 140 0 1 {name=n50 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2340 260 0 1 {name=n51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2360 110 0 1 {name=n52 sig_type=std_logic lab=vddd}
C {lab_wire.sym} 2320 200 0 0 {name=l53 sig_type=std_logic lab=nqb}
C {lab_wire.sym} 2380 320 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2260 140 0 0 {name=n55 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2260 370 0 0 {name=n56 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2260 260 0 0 {name=n57 sig_type=std_logic lab=q}
C {lab_pin.sym} 2380 370 0 0 {name=n58 sig_type=std_logic lab=q}
C {lab_pin.sym} 2140 -80 0 1 {name=n59 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2140 260 0 1 {name=n60 sig_type=std_logic lab=sr}
N -400 -60 -360 -60 {lab=inp}
N -400 -20 -360 -20 {lab=inn}
N -400 20 -360 20 {lab=refp}
N -400 60 -360 60 {lab=refn}
N -400 140 -360 140 {lab=clk}
N 80 0 60 0 {lab=inn}
N 120 0 140 0 {lab=vss}
N 280 0 260 0 {lab=refp}
N 320 0 340 0 {lab=vss}
N 480 0 460 0 {lab=inp}
N 520 0 540 0 {lab=vss}
N 680 0 660 0 {lab=refn}
N 720 0 740 0 {lab=vss}
N 200 -330 200 -500 {lab=vdd}
N 600 -330 600 -500 {lab=vdd}
N 120 -30 120 -150 {lab=lp}
N 120 -150 320 -150 {lab=lp}
N 320 -150 320 -30 {lab=lp}
N 200 -270 200 -150 {lab=lp}
N 520 -30 520 -150 {lab=ln}
N 520 -150 720 -150 {lab=ln}
N 720 -150 720 -30 {lab=ln}
N 600 -270 600 -150 {lab=ln}
N 120 30 120 70 {lab=s}
N 320 30 320 70 {lab=s}
N 520 30 520 70 {lab=s}
N 720 30 720 70 {lab=s}
N 120 130 120 180 {lab=ts}
N 120 180 520 180 {lab=ts}
N 520 180 520 130 {lab=ts}
N 320 130 320 210 {lab=tr}
N 320 210 720 210 {lab=tr}
N 720 210 720 130 {lab=tr}
N 220 270 220 180 {lab=ts}
N 620 270 620 210 {lab=tr}
N 220 300 220 330 {lab=b}
N 220 330 220 420 {lab=vss}
N 620 300 620 330 {lab=b}
N 620 330 620 420 {lab=vss}
N -400 340 160 340 {lab=nb}
N 160 340 160 300 {lab=nb}
N 160 300 180 300 {lab=nb}
N 160 340 560 340 {lab=nb}
N 560 340 560 300 {lab=nb}
N 560 300 580 300 {lab=nb}
N 320 -150 320 -180 {lab=lp}
N 320 -180 1000 -180 {lab=lp}
N 1000 -180 1000 100 {lab=lp}
N 1000 100 1080 100 {lab=lp}
N 720 -150 900 -150 {lab=ln}
N 900 -150 900 40 {lab=ln}
N 900 40 1320 40 {lab=ln}
N 1320 40 1320 100 {lab=ln}
N 1320 100 1380 100 {lab=ln}
N 1120 130 1120 180 {lab=tail}
N 1120 180 1420 180 {lab=tail}
N 1420 180 1420 130 {lab=tail}
N 1270 250 1270 180 {lab=tail}
N 1270 280 1270 310 {lab=b}
N 1270 310 1270 420 {lab=vss}
N 1230 280 1210 280 {lab=clk}
N 1120 100 1140 100 {lab=vss}
N 1420 100 1440 100 {lab=vss}
N 1120 -70 1120 70 {lab=da}
N 1420 -70 1420 70 {lab=db}
N 1120 -290 1120 -130 {lab=xl}
N 1420 -290 1420 -130 {lab=xr}
N 1120 -100 1140 -100 {lab=vss}
N 1420 -100 1440 -100 {lab=vss}
N 1120 -320 1120 -350 {lab=b}
N 1120 -350 1120 -500 {lab=vddd}
N 1420 -320 1420 -350 {lab=b}
N 1420 -350 1420 -500 {lab=vddd}
N 1080 -320 1050 -320 {lab=xr}
N 1050 -320 1050 -100 {lab=xr}
N 1050 -100 1080 -100 {lab=xr}
N 1050 -220 1420 -220 {lab=xr}
N 1380 -320 1350 -320 {lab=xl}
N 1350 -320 1350 -100 {lab=xl}
N 1350 -100 1380 -100 {lab=xl}
N 1350 -250 1120 -250 {lab=xl}
N 1580 -320 1580 -350 {lab=b}
N 1580 -350 1580 -500 {lab=vddd}
N 1540 -320 1520 -320 {lab=clk}
N 1580 -290 1580 -250 {lab=da}
N 1710 -320 1710 -350 {lab=b}
N 1710 -350 1710 -500 {lab=vddd}
N 1670 -320 1650 -320 {lab=clk}
N 1710 -290 1710 -250 {lab=db}
N 1840 -320 1840 -350 {lab=b}
N 1840 -350 1840 -500 {lab=vddd}
N 1800 -320 1780 -320 {lab=clk}
N 1840 -290 1840 -250 {lab=xl}
N 1970 -320 1970 -350 {lab=b}
N 1970 -350 1970 -500 {lab=vddd}
N 1930 -320 1910 -320 {lab=clk}
N 1970 -290 1970 -250 {lab=xr}
N 2120 -110 2120 -50 {lab=sl}
N 2080 -140 2060 -140 {lab=xl}
N 2060 -140 2060 -20 {lab=xl}
N 2060 -20 2080 -20 {lab=xl}
N 2120 -140 2120 -170 {lab=b}
N 2120 -20 2120 10 {lab=b}
N 2120 -170 2120 -190 {lab=vddd}
N 2120 10 2120 30 {lab=vss}
N 2120 230 2120 290 {lab=sr}
N 2080 200 2060 200 {lab=xr}
N 2060 200 2060 320 {lab=xr}
N 2060 320 2080 320 {lab=xr}
N 2120 200 2120 170 {lab=b}
N 2120 320 2120 350 {lab=b}
N 2120 170 2120 150 {lab=vddd}
N 2120 350 2120 370 {lab=vss}
N 2060 -80 2040 -80 {lab=xl}
N 2060 260 2040 260 {lab=xr}
N 2320 -270 2320 -210 {lab=nq}
N 2320 -150 2320 -100 {lab=q}
N 2320 -100 2440 -100 {lab=q}
N 2440 -100 2440 -50 {lab=q}
N 2320 -100 2320 -50 {lab=q}
N 2440 -100 2480 -100 {lab=q}
N 2480 -100 2480 -60 {lab=q}
N 2480 -60 2500 -60 {lab=q}
N 2320 -300 2320 -330 {lab=b}
N 2320 -330 2320 -500 {lab=vddd}
N 2320 -180 2340 -180 {lab=vddd}
N 2320 -20 2320 10 {lab=b}
N 2320 10 2320 30 {lab=vss}
N 2440 -20 2440 10 {lab=b}
N 2440 10 2440 30 {lab=vss}
N 2280 -300 2260 -300 {lab=sr}
N 2280 -20 2260 -20 {lab=sr}
N 2280 -180 2260 -180 {lab=qb}
N 2400 -20 2380 -20 {lab=qb}
N 2320 170 2320 230 {lab=nqb}
N 2320 290 2320 320 {lab=qb}
N 2320 320 2440 320 {lab=qb}
N 2440 320 2440 340 {lab=qb}
N 2320 320 2320 340 {lab=qb}
N 2320 140 2340 140 {lab=vddd}
N 2320 260 2340 260 {lab=vddd}
N 2320 110 2360 110 {lab=vddd}
N 2320 370 2320 400 {lab=b}
N 2320 400 2320 420 {lab=vss}
N 2440 370 2440 400 {lab=b}
N 2440 400 2440 420 {lab=vss}
N 2280 140 2260 140 {lab=sl}
N 2280 370 2260 370 {lab=sl}
N 2280 260 2260 260 {lab=q}
N 2400 370 2380 370 {lab=q}
N 2120 -80 2140 -80 {lab=sl}
N 2120 260 2140 260 {lab=sr}
N -400 -500 600 -500 {lab=vdd}
N 900 -500 2320 -500 {lab=vddd}
N -400 420 2440 420 {lab=vss}
T {signal pair: 16 um2 for offset, L 0.5 um for speed} 40 -100 0 0 0.2 0.2 {}
T {reference pair, equal to the signal pair} 240 -80 0 0 0.2 0.2 {}
T {4.33 kOhm load: stage gain 0.85, pole 0.05 T} -10 -380 0 0 0.2 0.2 {}
T {load, n side} 620 -320 0 0 0.2 0.2 {}
T {2.25 kOhm halves: each pair linear to 1.5 times the outer tap} 760 90 0 0 0.2 0.2 {}
T {52 uA tail of the signal pair} 60 360 0 0 0.2 0.2 {}
T {52 uA tail of the reference pair} 640 360 0 0 0.2 0.2 {}
T {latch input pair: 4 um2} 1140 150 0 0 0.2 0.2 {}
T {clocked tail} 1290 330 0 0 0.2 0.2 {}
T {regeneration pairs at 2 um2: their offset reaches the summing node divided by only 2.2} 1460 -90 0 0 0.2 0.2 {}
T {resets, minimum size} 1600 -420 0 0 0.2 0.2 {}
T {buffers: the latch nodes see a load that does not hang on q} 1980 -220 0 0 0.2 0.2 {}
T {nor sr latch, minimum size} 2260 -420 0 0 0.2 0.2 {}
T {comparator: double-differential stage on vdd, strongarm and sr latch on vddd} -400 -620 0 0 0.3 0.3 {}
T {the threshold is where the two pairs' currents balance, so the stage gain cancels in it} -400 -570 0 0 0.2 0.2 {}
