v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=d0}
C {ipin.sym} 2260 -60 0 0 {name=p2 lab=d1}
C {ipin.sym} 4520 -60 0 0 {name=p3 lab=d2}
C {ipin.sym} 6780 -60 0 0 {name=p4 lab=d3}
C {ipin.sym} 9040 -60 0 0 {name=p5 lab=d4}
C {ipin.sym} 11300 -60 0 0 {name=p6 lab=d5}
C {ipin.sym} 13560 -60 0 0 {name=p7 lab=d6}
C {iopin.sym} 1900 -100 3 0 {name=p8 lab=u0}
C {iopin.sym} 4160 -100 3 0 {name=p9 lab=u1}
C {iopin.sym} 6420 -100 3 0 {name=p10 lab=u2}
C {iopin.sym} 8680 -100 3 0 {name=p11 lab=u3}
C {iopin.sym} 10940 -100 3 0 {name=p12 lab=u4}
C {iopin.sym} 13200 -100 3 0 {name=p13 lab=u5}
C {iopin.sym} 15460 -100 3 0 {name=p14 lab=u6}
C {iopin.sym} 15820 200 0 0 {name=p15 lab=ioutp}
C {iopin.sym} 15820 240 0 0 {name=p16 lab=ioutn}
C {iopin.sym} -80 -400 0 1 {name=p17 lab=vddd}
C {iopin.sym} -80 280 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MIN0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -110 0 0 {name=MTP0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -110 0 0 {name=MTN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=MGU0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -130 0 0 {name=MGL0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 40 0 0 {name=MGB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 40 0 0 {name=MGF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -220 0 0 {name=MHU0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -130 0 0 {name=MHL0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MHA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 40 0 0 {name=MHF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=MP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 0 0 1 {name=MN0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 -100 0 0 {name=lb0 lab=b0}
C {lab_wire.sym} 500 -80 0 0 {name=la0 lab=a0}
C {lab_wire.sym} 1000 -30 0 0 {name=lp0 lab=gp0}
C {lab_wire.sym} 1460 -30 0 0 {name=ln0 lab=gn0}
T {slice 0: inverter and always-on gate, two nor gates, switch pair} 40 -470 0 0 0.3 0.3 {}
T {pmos wide: b rises with a} 80 -370 0 0 0.2 0.2 {}
T {b falls with a} 80 170 0 0 0.2 0.2 {}
T {always on, pmos-heavy: a keeps} 300 -370 0 0 0.2 0.2 {}
T {pace with b at both extremes} 300 -350 0 0 0.2 0.2 {}
T {stacked pmos rise slowly: gp rises only} 790 -370 0 0 0.2 0.2 {}
T {after gn has fallen, so one switch is always on} 790 -350 0 0 0.2 0.2 {}
T {MGB0 turns MP0 on,} 790 170 0 0 0.2 0.2 {}
T {weak MGF0 holds gp low} 790 190 0 0 0.2 0.2 {}
T {as MGU0, MGL0} 1260 -330 0 0 0.2 0.2 {}
T {as MGB0, MGF0} 1260 170 0 0 0.2 0.2 {}
T {8 um in triode, 30 mV drop at slow_cold,} 1700 -370 0 0 0.2 0.2 {}
T {body on the unit drain; d = 1 steers} 1700 -350 0 0 0.2 0.2 {}
T {the unit to ioutn} 1700 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -200 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 40 0 0 {name=MIN1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -110 0 0 {name=MTP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -110 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -220 0 0 {name=MGU1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -130 0 0 {name=MGL1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 40 0 0 {name=MGB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 40 0 0 {name=MGF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -220 0 0 {name=MHU1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -130 0 0 {name=MHL1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 40 0 0 {name=MHA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 40 0 0 {name=MHF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 0 0 1 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2380 -100 0 0 {name=lb1 lab=b1}
C {lab_wire.sym} 2760 -80 0 0 {name=la1 lab=a1}
C {lab_wire.sym} 3260 -30 0 0 {name=lp1 lab=gp1}
C {lab_wire.sym} 3720 -30 0 0 {name=ln1 lab=gn1}
T {as MIP0, MIN0} 2340 -370 0 0 0.2 0.2 {}
T {as MTP0, MTN0} 2560 -370 0 0 0.2 0.2 {}
T {as MGU0, MGL0, MGB0, MGF0} 3050 -370 0 0 0.2 0.2 {}
T {as MHU0, MHL0, MHA0, MHF0} 3520 -330 0 0 0.2 0.2 {}
T {as MP0, MN0} 3960 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -200 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 40 0 0 {name=MIN2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 -110 0 0 {name=MTP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 -110 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 -220 0 0 {name=MGU2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 -130 0 0 {name=MGL2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 40 0 0 {name=MGB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 40 0 0 {name=MGF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -220 0 0 {name=MHU2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -130 0 0 {name=MHL2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 40 0 0 {name=MHA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 40 0 0 {name=MHF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6260 0 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 0 0 1 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 4640 -100 0 0 {name=lb2 lab=b2}
C {lab_wire.sym} 5020 -80 0 0 {name=la2 lab=a2}
C {lab_wire.sym} 5520 -30 0 0 {name=lp2 lab=gp2}
C {lab_wire.sym} 5980 -30 0 0 {name=ln2 lab=gn2}
T {as MIP0, MIN0} 4600 -370 0 0 0.2 0.2 {}
T {as MTP0, MTN0} 4820 -370 0 0 0.2 0.2 {}
T {as MGU0, MGL0, MGB0, MGF0} 5310 -370 0 0 0.2 0.2 {}
T {as MHU0, MHL0, MHA0, MHF0} 5780 -330 0 0 0.2 0.2 {}
T {as MP0, MN0} 6220 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6880 -200 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 40 0 0 {name=MIN3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7120 -110 0 0 {name=MTP3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7320 -110 0 0 {name=MTN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -220 0 0 {name=MGU3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -130 0 0 {name=MGL3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 40 0 0 {name=MGB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 40 0 0 {name=MGF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8060 -220 0 0 {name=MHU3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8060 -130 0 0 {name=MHL3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8060 40 0 0 {name=MHA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8260 40 0 0 {name=MHF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8520 0 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8840 0 0 1 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 6900 -100 0 0 {name=lb3 lab=b3}
C {lab_wire.sym} 7280 -80 0 0 {name=la3 lab=a3}
C {lab_wire.sym} 7780 -30 0 0 {name=lp3 lab=gp3}
C {lab_wire.sym} 8240 -30 0 0 {name=ln3 lab=gn3}
T {as MIP0, MIN0} 6860 -370 0 0 0.2 0.2 {}
T {as MTP0, MTN0} 7080 -370 0 0 0.2 0.2 {}
T {as MGU0, MGL0, MGB0, MGF0} 7570 -370 0 0 0.2 0.2 {}
T {as MHU0, MHL0, MHA0, MHF0} 8040 -330 0 0 0.2 0.2 {}
T {as MP0, MN0} 8480 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9140 -200 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9140 40 0 0 {name=MIN4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9380 -110 0 0 {name=MTP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9580 -110 0 0 {name=MTN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9860 -220 0 0 {name=MGU4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9860 -130 0 0 {name=MGL4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9860 40 0 0 {name=MGB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10060 40 0 0 {name=MGF4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10320 -220 0 0 {name=MHU4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10320 -130 0 0 {name=MHL4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10320 40 0 0 {name=MHA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10520 40 0 0 {name=MHF4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10780 0 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 11100 0 0 1 {name=MN4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 9160 -100 0 0 {name=lb4 lab=b4}
C {lab_wire.sym} 9540 -80 0 0 {name=la4 lab=a4}
C {lab_wire.sym} 10040 -30 0 0 {name=lp4 lab=gp4}
C {lab_wire.sym} 10500 -30 0 0 {name=ln4 lab=gn4}
T {as MIP0, MIN0} 9120 -370 0 0 0.2 0.2 {}
T {as MTP0, MTN0} 9340 -370 0 0 0.2 0.2 {}
T {as MGU0, MGL0, MGB0, MGF0} 9830 -370 0 0 0.2 0.2 {}
T {as MHU0, MHL0, MHA0, MHF0} 10300 -330 0 0 0.2 0.2 {}
T {as MP0, MN0} 10740 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11400 -200 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11400 40 0 0 {name=MIN5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 11640 -110 0 0 {name=MTP5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11840 -110 0 0 {name=MTN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 12120 -220 0 0 {name=MGU5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 12120 -130 0 0 {name=MGL5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12120 40 0 0 {name=MGB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12320 40 0 0 {name=MGF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 12580 -220 0 0 {name=MHU5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 12580 -130 0 0 {name=MHL5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12580 40 0 0 {name=MHA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12780 40 0 0 {name=MHF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 13040 0 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 13360 0 0 1 {name=MN5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 11420 -100 0 0 {name=lb5 lab=b5}
C {lab_wire.sym} 11800 -80 0 0 {name=la5 lab=a5}
C {lab_wire.sym} 12300 -30 0 0 {name=lp5 lab=gp5}
C {lab_wire.sym} 12760 -30 0 0 {name=ln5 lab=gn5}
T {as MIP0, MIN0} 11380 -370 0 0 0.2 0.2 {}
T {as MTP0, MTN0} 11600 -370 0 0 0.2 0.2 {}
T {as MGU0, MGL0, MGB0, MGF0} 12090 -370 0 0 0.2 0.2 {}
T {as MHU0, MHL0, MHA0, MHF0} 12560 -330 0 0 0.2 0.2 {}
T {as MP0, MN0} 13000 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13660 -200 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 13660 40 0 0 {name=MIN6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 13900 -110 0 0 {name=MTP6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14100 -110 0 0 {name=MTN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 14380 -220 0 0 {name=MGU6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 14380 -130 0 0 {name=MGL6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14380 40 0 0 {name=MGB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14580 40 0 0 {name=MGF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 14840 -220 0 0 {name=MHU6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 14840 -130 0 0 {name=MHL6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14840 40 0 0 {name=MHA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 15040 40 0 0 {name=MHF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 15300 0 0 0 {name=MP6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 15620 0 0 1 {name=MN6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 13680 -100 0 0 {name=lb6 lab=b6}
C {lab_wire.sym} 14060 -80 0 0 {name=la6 lab=a6}
C {lab_wire.sym} 14560 -30 0 0 {name=lp6 lab=gp6}
C {lab_wire.sym} 15020 -30 0 0 {name=ln6 lab=gn6}
T {as MIP0, MIN0} 13640 -370 0 0 0.2 0.2 {}
T {as MTP0, MTN0} 13860 -370 0 0 0.2 0.2 {}
T {as MGU0, MGL0, MGB0, MGF0} 14350 -370 0 0 0.2 0.2 {}
T {as MHU0, MHL0, MHA0, MHF0} 14820 -330 0 0 0.2 0.2 {}
T {as MP0, MN0} 15260 -370 0 0 0.2 0.2 {}
N 80 -200 70 -200 {}
N 80 40 70 40 {}
N 0 -60 70 -60 {}
N 70 -200 70 -140 {}
N 70 -140 70 -60 {}
N 70 -60 70 40 {}
N 70 -140 360 -140 {}
N 360 -140 560 -140 {}
N 360 -80 560 -80 {}
N 560 -80 1250 -80 {}
N 120 -170 120 -60 {}
N 120 -60 120 10 {}
N 120 -60 790 -60 {}
N 320 -110 305 -110 {}
N 360 -110 370 -110 {}
N 520 -110 510 -110 {}
N 560 -110 570 -110 {}
N 840 -190 840 -160 {}
N 840 -100 840 -30 {}
N 840 -30 840 10 {}
N 840 -30 1040 -30 {}
N 1040 -30 1040 10 {}
N 800 -130 790 -130 {}
N 800 40 790 40 {}
N 790 -130 790 -60 {}
N 790 -60 790 40 {}
N 1300 -190 1300 -160 {}
N 1300 -100 1300 -30 {}
N 1300 -30 1300 10 {}
N 1300 -30 1500 -30 {}
N 1500 -30 1500 10 {}
N 1260 -130 1250 -130 {}
N 1260 40 1250 40 {}
N 1250 -130 1250 -80 {}
N 1250 -80 1250 40 {}
N 1760 -30 1760 -60 {}
N 1760 -60 1770 -60 {}
N 1770 -60 1900 -60 {}
N 1900 -60 2030 -60 {}
N 2030 -60 2040 -60 {}
N 2040 -60 2040 -30 {}
N 1900 -100 1900 -60 {}
N 1760 0 1770 0 {}
N 1770 0 1770 -60 {}
N 2040 0 2030 0 {}
N 2030 0 2030 -60 {}
N 1760 30 1760 200 {}
N 2040 30 2040 240 {}
N 1040 -30 1060 -30 {}
N 1060 -270 1060 -30 {}
N 1060 -30 1060 0 {}
N 1060 0 1060 130 {}
N 1260 -220 1230 -220 {}
N 1230 -220 1230 -270 {}
N 1230 -270 1060 -270 {}
N 1460 40 1450 40 {}
N 1450 40 1450 130 {}
N 1450 130 1060 130 {}
N 1060 0 1720 0 {}
N 1500 -30 1520 -30 {}
N 1520 -290 1520 -30 {}
N 1520 -30 1520 150 {}
N 800 -220 780 -220 {}
N 780 -220 780 -290 {}
N 780 -290 1520 -290 {}
N 1000 40 990 40 {}
N 990 40 990 150 {}
N 990 150 1520 150 {}
N 1520 150 2100 150 {}
N 2100 150 2100 0 {}
N 2100 0 2080 0 {}
N 120 -200 130 -200 {}
N 840 -130 850 -130 {}
N 850 -130 850 -220 {}
N 840 -220 850 -220 {}
N 1300 -130 1310 -130 {}
N 1310 -130 1310 -220 {}
N 1300 -220 1310 -220 {}
N 120 40 130 40 {}
N 840 40 850 40 {}
N 1040 40 1050 40 {}
N 1300 40 1310 40 {}
N 1500 40 1510 40 {}
N 2340 -200 2330 -200 {}
N 2340 40 2330 40 {}
N 2260 -60 2330 -60 {}
N 2330 -200 2330 -140 {}
N 2330 -140 2330 -60 {}
N 2330 -60 2330 40 {}
N 2330 -140 2620 -140 {}
N 2620 -140 2820 -140 {}
N 2620 -80 2820 -80 {}
N 2820 -80 3510 -80 {}
N 2380 -170 2380 -60 {}
N 2380 -60 2380 10 {}
N 2380 -60 3050 -60 {}
N 2580 -110 2565 -110 {}
N 2620 -110 2630 -110 {}
N 2780 -110 2770 -110 {}
N 2820 -110 2830 -110 {}
N 3100 -190 3100 -160 {}
N 3100 -100 3100 -30 {}
N 3100 -30 3100 10 {}
N 3100 -30 3300 -30 {}
N 3300 -30 3300 10 {}
N 3060 -130 3050 -130 {}
N 3060 40 3050 40 {}
N 3050 -130 3050 -60 {}
N 3050 -60 3050 40 {}
N 3560 -190 3560 -160 {}
N 3560 -100 3560 -30 {}
N 3560 -30 3560 10 {}
N 3560 -30 3760 -30 {}
N 3760 -30 3760 10 {}
N 3520 -130 3510 -130 {}
N 3520 40 3510 40 {}
N 3510 -130 3510 -80 {}
N 3510 -80 3510 40 {}
N 4020 -30 4020 -60 {}
N 4020 -60 4030 -60 {}
N 4030 -60 4160 -60 {}
N 4160 -60 4290 -60 {}
N 4290 -60 4300 -60 {}
N 4300 -60 4300 -30 {}
N 4160 -100 4160 -60 {}
N 4020 0 4030 0 {}
N 4030 0 4030 -60 {}
N 4300 0 4290 0 {}
N 4290 0 4290 -60 {}
N 4020 30 4020 200 {}
N 4300 30 4300 240 {}
N 3300 -30 3320 -30 {}
N 3320 -270 3320 -30 {}
N 3320 -30 3320 0 {}
N 3320 0 3320 130 {}
N 3520 -220 3490 -220 {}
N 3490 -220 3490 -270 {}
N 3490 -270 3320 -270 {}
N 3720 40 3710 40 {}
N 3710 40 3710 130 {}
N 3710 130 3320 130 {}
N 3320 0 3980 0 {}
N 3760 -30 3780 -30 {}
N 3780 -290 3780 -30 {}
N 3780 -30 3780 150 {}
N 3060 -220 3040 -220 {}
N 3040 -220 3040 -290 {}
N 3040 -290 3780 -290 {}
N 3260 40 3250 40 {}
N 3250 40 3250 150 {}
N 3250 150 3780 150 {}
N 3780 150 4360 150 {}
N 4360 150 4360 0 {}
N 4360 0 4340 0 {}
N 2380 -200 2390 -200 {}
N 3100 -130 3110 -130 {}
N 3110 -130 3110 -220 {}
N 3100 -220 3110 -220 {}
N 3560 -130 3570 -130 {}
N 3570 -130 3570 -220 {}
N 3560 -220 3570 -220 {}
N 2380 40 2390 40 {}
N 3100 40 3110 40 {}
N 3300 40 3310 40 {}
N 3560 40 3570 40 {}
N 3760 40 3770 40 {}
N 4600 -200 4590 -200 {}
N 4600 40 4590 40 {}
N 4520 -60 4590 -60 {}
N 4590 -200 4590 -140 {}
N 4590 -140 4590 -60 {}
N 4590 -60 4590 40 {}
N 4590 -140 4880 -140 {}
N 4880 -140 5080 -140 {}
N 4880 -80 5080 -80 {}
N 5080 -80 5770 -80 {}
N 4640 -170 4640 -60 {}
N 4640 -60 4640 10 {}
N 4640 -60 5310 -60 {}
N 4840 -110 4825 -110 {}
N 4880 -110 4890 -110 {}
N 5040 -110 5030 -110 {}
N 5080 -110 5090 -110 {}
N 5360 -190 5360 -160 {}
N 5360 -100 5360 -30 {}
N 5360 -30 5360 10 {}
N 5360 -30 5560 -30 {}
N 5560 -30 5560 10 {}
N 5320 -130 5310 -130 {}
N 5320 40 5310 40 {}
N 5310 -130 5310 -60 {}
N 5310 -60 5310 40 {}
N 5820 -190 5820 -160 {}
N 5820 -100 5820 -30 {}
N 5820 -30 5820 10 {}
N 5820 -30 6020 -30 {}
N 6020 -30 6020 10 {}
N 5780 -130 5770 -130 {}
N 5780 40 5770 40 {}
N 5770 -130 5770 -80 {}
N 5770 -80 5770 40 {}
N 6280 -30 6280 -60 {}
N 6280 -60 6290 -60 {}
N 6290 -60 6420 -60 {}
N 6420 -60 6550 -60 {}
N 6550 -60 6560 -60 {}
N 6560 -60 6560 -30 {}
N 6420 -100 6420 -60 {}
N 6280 0 6290 0 {}
N 6290 0 6290 -60 {}
N 6560 0 6550 0 {}
N 6550 0 6550 -60 {}
N 6280 30 6280 200 {}
N 6560 30 6560 240 {}
N 5560 -30 5580 -30 {}
N 5580 -270 5580 -30 {}
N 5580 -30 5580 0 {}
N 5580 0 5580 130 {}
N 5780 -220 5750 -220 {}
N 5750 -220 5750 -270 {}
N 5750 -270 5580 -270 {}
N 5980 40 5970 40 {}
N 5970 40 5970 130 {}
N 5970 130 5580 130 {}
N 5580 0 6240 0 {}
N 6020 -30 6040 -30 {}
N 6040 -290 6040 -30 {}
N 6040 -30 6040 150 {}
N 5320 -220 5300 -220 {}
N 5300 -220 5300 -290 {}
N 5300 -290 6040 -290 {}
N 5520 40 5510 40 {}
N 5510 40 5510 150 {}
N 5510 150 6040 150 {}
N 6040 150 6620 150 {}
N 6620 150 6620 0 {}
N 6620 0 6600 0 {}
N 4640 -200 4650 -200 {}
N 5360 -130 5370 -130 {}
N 5370 -130 5370 -220 {}
N 5360 -220 5370 -220 {}
N 5820 -130 5830 -130 {}
N 5830 -130 5830 -220 {}
N 5820 -220 5830 -220 {}
N 4640 40 4650 40 {}
N 5360 40 5370 40 {}
N 5560 40 5570 40 {}
N 5820 40 5830 40 {}
N 6020 40 6030 40 {}
N 6860 -200 6850 -200 {}
N 6860 40 6850 40 {}
N 6780 -60 6850 -60 {}
N 6850 -200 6850 -140 {}
N 6850 -140 6850 -60 {}
N 6850 -60 6850 40 {}
N 6850 -140 7140 -140 {}
N 7140 -140 7340 -140 {}
N 7140 -80 7340 -80 {}
N 7340 -80 8030 -80 {}
N 6900 -170 6900 -60 {}
N 6900 -60 6900 10 {}
N 6900 -60 7570 -60 {}
N 7100 -110 7085 -110 {}
N 7140 -110 7150 -110 {}
N 7300 -110 7290 -110 {}
N 7340 -110 7350 -110 {}
N 7620 -190 7620 -160 {}
N 7620 -100 7620 -30 {}
N 7620 -30 7620 10 {}
N 7620 -30 7820 -30 {}
N 7820 -30 7820 10 {}
N 7580 -130 7570 -130 {}
N 7580 40 7570 40 {}
N 7570 -130 7570 -60 {}
N 7570 -60 7570 40 {}
N 8080 -190 8080 -160 {}
N 8080 -100 8080 -30 {}
N 8080 -30 8080 10 {}
N 8080 -30 8280 -30 {}
N 8280 -30 8280 10 {}
N 8040 -130 8030 -130 {}
N 8040 40 8030 40 {}
N 8030 -130 8030 -80 {}
N 8030 -80 8030 40 {}
N 8540 -30 8540 -60 {}
N 8540 -60 8550 -60 {}
N 8550 -60 8680 -60 {}
N 8680 -60 8810 -60 {}
N 8810 -60 8820 -60 {}
N 8820 -60 8820 -30 {}
N 8680 -100 8680 -60 {}
N 8540 0 8550 0 {}
N 8550 0 8550 -60 {}
N 8820 0 8810 0 {}
N 8810 0 8810 -60 {}
N 8540 30 8540 200 {}
N 8820 30 8820 240 {}
N 7820 -30 7840 -30 {}
N 7840 -270 7840 -30 {}
N 7840 -30 7840 0 {}
N 7840 0 7840 130 {}
N 8040 -220 8010 -220 {}
N 8010 -220 8010 -270 {}
N 8010 -270 7840 -270 {}
N 8240 40 8230 40 {}
N 8230 40 8230 130 {}
N 8230 130 7840 130 {}
N 7840 0 8500 0 {}
N 8280 -30 8300 -30 {}
N 8300 -290 8300 -30 {}
N 8300 -30 8300 150 {}
N 7580 -220 7560 -220 {}
N 7560 -220 7560 -290 {}
N 7560 -290 8300 -290 {}
N 7780 40 7770 40 {}
N 7770 40 7770 150 {}
N 7770 150 8300 150 {}
N 8300 150 8880 150 {}
N 8880 150 8880 0 {}
N 8880 0 8860 0 {}
N 6900 -200 6910 -200 {}
N 7620 -130 7630 -130 {}
N 7630 -130 7630 -220 {}
N 7620 -220 7630 -220 {}
N 8080 -130 8090 -130 {}
N 8090 -130 8090 -220 {}
N 8080 -220 8090 -220 {}
N 6900 40 6910 40 {}
N 7620 40 7630 40 {}
N 7820 40 7830 40 {}
N 8080 40 8090 40 {}
N 8280 40 8290 40 {}
N 9120 -200 9110 -200 {}
N 9120 40 9110 40 {}
N 9040 -60 9110 -60 {}
N 9110 -200 9110 -140 {}
N 9110 -140 9110 -60 {}
N 9110 -60 9110 40 {}
N 9110 -140 9400 -140 {}
N 9400 -140 9600 -140 {}
N 9400 -80 9600 -80 {}
N 9600 -80 10290 -80 {}
N 9160 -170 9160 -60 {}
N 9160 -60 9160 10 {}
N 9160 -60 9830 -60 {}
N 9360 -110 9345 -110 {}
N 9400 -110 9410 -110 {}
N 9560 -110 9550 -110 {}
N 9600 -110 9610 -110 {}
N 9880 -190 9880 -160 {}
N 9880 -100 9880 -30 {}
N 9880 -30 9880 10 {}
N 9880 -30 10080 -30 {}
N 10080 -30 10080 10 {}
N 9840 -130 9830 -130 {}
N 9840 40 9830 40 {}
N 9830 -130 9830 -60 {}
N 9830 -60 9830 40 {}
N 10340 -190 10340 -160 {}
N 10340 -100 10340 -30 {}
N 10340 -30 10340 10 {}
N 10340 -30 10540 -30 {}
N 10540 -30 10540 10 {}
N 10300 -130 10290 -130 {}
N 10300 40 10290 40 {}
N 10290 -130 10290 -80 {}
N 10290 -80 10290 40 {}
N 10800 -30 10800 -60 {}
N 10800 -60 10810 -60 {}
N 10810 -60 10940 -60 {}
N 10940 -60 11070 -60 {}
N 11070 -60 11080 -60 {}
N 11080 -60 11080 -30 {}
N 10940 -100 10940 -60 {}
N 10800 0 10810 0 {}
N 10810 0 10810 -60 {}
N 11080 0 11070 0 {}
N 11070 0 11070 -60 {}
N 10800 30 10800 200 {}
N 11080 30 11080 240 {}
N 10080 -30 10100 -30 {}
N 10100 -270 10100 -30 {}
N 10100 -30 10100 0 {}
N 10100 0 10100 130 {}
N 10300 -220 10270 -220 {}
N 10270 -220 10270 -270 {}
N 10270 -270 10100 -270 {}
N 10500 40 10490 40 {}
N 10490 40 10490 130 {}
N 10490 130 10100 130 {}
N 10100 0 10760 0 {}
N 10540 -30 10560 -30 {}
N 10560 -290 10560 -30 {}
N 10560 -30 10560 150 {}
N 9840 -220 9820 -220 {}
N 9820 -220 9820 -290 {}
N 9820 -290 10560 -290 {}
N 10040 40 10030 40 {}
N 10030 40 10030 150 {}
N 10030 150 10560 150 {}
N 10560 150 11140 150 {}
N 11140 150 11140 0 {}
N 11140 0 11120 0 {}
N 9160 -200 9170 -200 {}
N 9880 -130 9890 -130 {}
N 9890 -130 9890 -220 {}
N 9880 -220 9890 -220 {}
N 10340 -130 10350 -130 {}
N 10350 -130 10350 -220 {}
N 10340 -220 10350 -220 {}
N 9160 40 9170 40 {}
N 9880 40 9890 40 {}
N 10080 40 10090 40 {}
N 10340 40 10350 40 {}
N 10540 40 10550 40 {}
N 11380 -200 11370 -200 {}
N 11380 40 11370 40 {}
N 11300 -60 11370 -60 {}
N 11370 -200 11370 -140 {}
N 11370 -140 11370 -60 {}
N 11370 -60 11370 40 {}
N 11370 -140 11660 -140 {}
N 11660 -140 11860 -140 {}
N 11660 -80 11860 -80 {}
N 11860 -80 12550 -80 {}
N 11420 -170 11420 -60 {}
N 11420 -60 11420 10 {}
N 11420 -60 12090 -60 {}
N 11620 -110 11605 -110 {}
N 11660 -110 11670 -110 {}
N 11820 -110 11810 -110 {}
N 11860 -110 11870 -110 {}
N 12140 -190 12140 -160 {}
N 12140 -100 12140 -30 {}
N 12140 -30 12140 10 {}
N 12140 -30 12340 -30 {}
N 12340 -30 12340 10 {}
N 12100 -130 12090 -130 {}
N 12100 40 12090 40 {}
N 12090 -130 12090 -60 {}
N 12090 -60 12090 40 {}
N 12600 -190 12600 -160 {}
N 12600 -100 12600 -30 {}
N 12600 -30 12600 10 {}
N 12600 -30 12800 -30 {}
N 12800 -30 12800 10 {}
N 12560 -130 12550 -130 {}
N 12560 40 12550 40 {}
N 12550 -130 12550 -80 {}
N 12550 -80 12550 40 {}
N 13060 -30 13060 -60 {}
N 13060 -60 13070 -60 {}
N 13070 -60 13200 -60 {}
N 13200 -60 13330 -60 {}
N 13330 -60 13340 -60 {}
N 13340 -60 13340 -30 {}
N 13200 -100 13200 -60 {}
N 13060 0 13070 0 {}
N 13070 0 13070 -60 {}
N 13340 0 13330 0 {}
N 13330 0 13330 -60 {}
N 13060 30 13060 200 {}
N 13340 30 13340 240 {}
N 12340 -30 12360 -30 {}
N 12360 -270 12360 -30 {}
N 12360 -30 12360 0 {}
N 12360 0 12360 130 {}
N 12560 -220 12530 -220 {}
N 12530 -220 12530 -270 {}
N 12530 -270 12360 -270 {}
N 12760 40 12750 40 {}
N 12750 40 12750 130 {}
N 12750 130 12360 130 {}
N 12360 0 13020 0 {}
N 12800 -30 12820 -30 {}
N 12820 -290 12820 -30 {}
N 12820 -30 12820 150 {}
N 12100 -220 12080 -220 {}
N 12080 -220 12080 -290 {}
N 12080 -290 12820 -290 {}
N 12300 40 12290 40 {}
N 12290 40 12290 150 {}
N 12290 150 12820 150 {}
N 12820 150 13400 150 {}
N 13400 150 13400 0 {}
N 13400 0 13380 0 {}
N 11420 -200 11430 -200 {}
N 12140 -130 12150 -130 {}
N 12150 -130 12150 -220 {}
N 12140 -220 12150 -220 {}
N 12600 -130 12610 -130 {}
N 12610 -130 12610 -220 {}
N 12600 -220 12610 -220 {}
N 11420 40 11430 40 {}
N 12140 40 12150 40 {}
N 12340 40 12350 40 {}
N 12600 40 12610 40 {}
N 12800 40 12810 40 {}
N 13640 -200 13630 -200 {}
N 13640 40 13630 40 {}
N 13560 -60 13630 -60 {}
N 13630 -200 13630 -140 {}
N 13630 -140 13630 -60 {}
N 13630 -60 13630 40 {}
N 13630 -140 13920 -140 {}
N 13920 -140 14120 -140 {}
N 13920 -80 14120 -80 {}
N 14120 -80 14810 -80 {}
N 13680 -170 13680 -60 {}
N 13680 -60 13680 10 {}
N 13680 -60 14350 -60 {}
N 13880 -110 13865 -110 {}
N 13920 -110 13930 -110 {}
N 14080 -110 14070 -110 {}
N 14120 -110 14130 -110 {}
N 14400 -190 14400 -160 {}
N 14400 -100 14400 -30 {}
N 14400 -30 14400 10 {}
N 14400 -30 14600 -30 {}
N 14600 -30 14600 10 {}
N 14360 -130 14350 -130 {}
N 14360 40 14350 40 {}
N 14350 -130 14350 -60 {}
N 14350 -60 14350 40 {}
N 14860 -190 14860 -160 {}
N 14860 -100 14860 -30 {}
N 14860 -30 14860 10 {}
N 14860 -30 15060 -30 {}
N 15060 -30 15060 10 {}
N 14820 -130 14810 -130 {}
N 14820 40 14810 40 {}
N 14810 -130 14810 -80 {}
N 14810 -80 14810 40 {}
N 15320 -30 15320 -60 {}
N 15320 -60 15330 -60 {}
N 15330 -60 15460 -60 {}
N 15460 -60 15590 -60 {}
N 15590 -60 15600 -60 {}
N 15600 -60 15600 -30 {}
N 15460 -100 15460 -60 {}
N 15320 0 15330 0 {}
N 15330 0 15330 -60 {}
N 15600 0 15590 0 {}
N 15590 0 15590 -60 {}
N 15320 30 15320 200 {}
N 15600 30 15600 240 {}
N 14600 -30 14620 -30 {}
N 14620 -270 14620 -30 {}
N 14620 -30 14620 0 {}
N 14620 0 14620 130 {}
N 14820 -220 14790 -220 {}
N 14790 -220 14790 -270 {}
N 14790 -270 14620 -270 {}
N 15020 40 15010 40 {}
N 15010 40 15010 130 {}
N 15010 130 14620 130 {}
N 14620 0 15280 0 {}
N 15060 -30 15080 -30 {}
N 15080 -290 15080 -30 {}
N 15080 -30 15080 150 {}
N 14360 -220 14340 -220 {}
N 14340 -220 14340 -290 {}
N 14340 -290 15080 -290 {}
N 14560 40 14550 40 {}
N 14550 40 14550 150 {}
N 14550 150 15080 150 {}
N 15080 150 15660 150 {}
N 15660 150 15660 0 {}
N 15660 0 15640 0 {}
N 13680 -200 13690 -200 {}
N 14400 -130 14410 -130 {}
N 14410 -130 14410 -220 {}
N 14400 -220 14410 -220 {}
N 14860 -130 14870 -130 {}
N 14870 -130 14870 -220 {}
N 14860 -220 14870 -220 {}
N 13680 40 13690 40 {}
N 14400 40 14410 40 {}
N 14600 40 14610 40 {}
N 14860 40 14870 40 {}
N 15060 40 15070 40 {}
N 1760 200 4020 200 {}
N 4020 200 6280 200 {}
N 6280 200 8540 200 {}
N 8540 200 10800 200 {}
N 10800 200 13060 200 {}
N 13060 200 15320 200 {}
N 15320 200 15820 200 {}
N 2040 240 4300 240 {}
N 4300 240 6560 240 {}
N 6560 240 8820 240 {}
N 8820 240 11080 240 {}
N 11080 240 13340 240 {}
N 13340 240 15600 240 {}
N 15600 240 15820 240 {}
N 370 -110 370 -400 {}
N 510 -110 510 -400 {}
N 120 -230 120 -400 {}
N 840 -250 840 -400 {}
N 1300 -250 1300 -400 {}
N 130 -200 130 -400 {}
N 850 -220 850 -400 {}
N 1310 -220 1310 -400 {}
N 2630 -110 2630 -400 {}
N 2770 -110 2770 -400 {}
N 2380 -230 2380 -400 {}
N 3100 -250 3100 -400 {}
N 3560 -250 3560 -400 {}
N 2390 -200 2390 -400 {}
N 3110 -220 3110 -400 {}
N 3570 -220 3570 -400 {}
N 4890 -110 4890 -400 {}
N 5030 -110 5030 -400 {}
N 4640 -230 4640 -400 {}
N 5360 -250 5360 -400 {}
N 5820 -250 5820 -400 {}
N 4650 -200 4650 -400 {}
N 5370 -220 5370 -400 {}
N 5830 -220 5830 -400 {}
N 7150 -110 7150 -400 {}
N 7290 -110 7290 -400 {}
N 6900 -230 6900 -400 {}
N 7620 -250 7620 -400 {}
N 8080 -250 8080 -400 {}
N 6910 -200 6910 -400 {}
N 7630 -220 7630 -400 {}
N 8090 -220 8090 -400 {}
N 9410 -110 9410 -400 {}
N 9550 -110 9550 -400 {}
N 9160 -230 9160 -400 {}
N 9880 -250 9880 -400 {}
N 10340 -250 10340 -400 {}
N 9170 -200 9170 -400 {}
N 9890 -220 9890 -400 {}
N 10350 -220 10350 -400 {}
N 11670 -110 11670 -400 {}
N 11810 -110 11810 -400 {}
N 11420 -230 11420 -400 {}
N 12140 -250 12140 -400 {}
N 12600 -250 12600 -400 {}
N 11430 -200 11430 -400 {}
N 12150 -220 12150 -400 {}
N 12610 -220 12610 -400 {}
N 13930 -110 13930 -400 {}
N 14070 -110 14070 -400 {}
N 13680 -230 13680 -400 {}
N 14400 -250 14400 -400 {}
N 14860 -250 14860 -400 {}
N 13690 -200 13690 -400 {}
N 14410 -220 14410 -400 {}
N 14870 -220 14870 -400 {}
N -80 -400 120 -400 {}
N 120 -400 130 -400 {}
N 130 -400 370 -400 {}
N 370 -400 510 -400 {}
N 510 -400 840 -400 {}
N 840 -400 850 -400 {}
N 850 -400 1300 -400 {}
N 1300 -400 1310 -400 {}
N 1310 -400 2380 -400 {}
N 2380 -400 2390 -400 {}
N 2390 -400 2630 -400 {}
N 2630 -400 2770 -400 {}
N 2770 -400 3100 -400 {}
N 3100 -400 3110 -400 {}
N 3110 -400 3560 -400 {}
N 3560 -400 3570 -400 {}
N 3570 -400 4640 -400 {}
N 4640 -400 4650 -400 {}
N 4650 -400 4890 -400 {}
N 4890 -400 5030 -400 {}
N 5030 -400 5360 -400 {}
N 5360 -400 5370 -400 {}
N 5370 -400 5820 -400 {}
N 5820 -400 5830 -400 {}
N 5830 -400 6900 -400 {}
N 6900 -400 6910 -400 {}
N 6910 -400 7150 -400 {}
N 7150 -400 7290 -400 {}
N 7290 -400 7620 -400 {}
N 7620 -400 7630 -400 {}
N 7630 -400 8080 -400 {}
N 8080 -400 8090 -400 {}
N 8090 -400 9160 -400 {}
N 9160 -400 9170 -400 {}
N 9170 -400 9410 -400 {}
N 9410 -400 9550 -400 {}
N 9550 -400 9880 -400 {}
N 9880 -400 9890 -400 {}
N 9890 -400 10340 -400 {}
N 10340 -400 10350 -400 {}
N 10350 -400 11420 -400 {}
N 11420 -400 11430 -400 {}
N 11430 -400 11670 -400 {}
N 11670 -400 11810 -400 {}
N 11810 -400 12140 -400 {}
N 12140 -400 12150 -400 {}
N 12150 -400 12600 -400 {}
N 12600 -400 12610 -400 {}
N 12610 -400 13680 -400 {}
N 13680 -400 13690 -400 {}
N 13690 -400 13930 -400 {}
N 13930 -400 14070 -400 {}
N 14070 -400 14400 -400 {}
N 14400 -400 14410 -400 {}
N 14410 -400 14860 -400 {}
N 14860 -400 14870 -400 {}
N 305 -110 305 280 {}
N 570 -110 570 280 {}
N 120 70 120 280 {}
N 840 70 840 280 {}
N 1040 70 1040 280 {}
N 1300 70 1300 280 {}
N 1500 70 1500 280 {}
N 130 40 130 280 {}
N 850 40 850 280 {}
N 1050 40 1050 280 {}
N 1310 40 1310 280 {}
N 1510 40 1510 280 {}
N 2565 -110 2565 280 {}
N 2830 -110 2830 280 {}
N 2380 70 2380 280 {}
N 3100 70 3100 280 {}
N 3300 70 3300 280 {}
N 3560 70 3560 280 {}
N 3760 70 3760 280 {}
N 2390 40 2390 280 {}
N 3110 40 3110 280 {}
N 3310 40 3310 280 {}
N 3570 40 3570 280 {}
N 3770 40 3770 280 {}
N 4825 -110 4825 280 {}
N 5090 -110 5090 280 {}
N 4640 70 4640 280 {}
N 5360 70 5360 280 {}
N 5560 70 5560 280 {}
N 5820 70 5820 280 {}
N 6020 70 6020 280 {}
N 4650 40 4650 280 {}
N 5370 40 5370 280 {}
N 5570 40 5570 280 {}
N 5830 40 5830 280 {}
N 6030 40 6030 280 {}
N 7085 -110 7085 280 {}
N 7350 -110 7350 280 {}
N 6900 70 6900 280 {}
N 7620 70 7620 280 {}
N 7820 70 7820 280 {}
N 8080 70 8080 280 {}
N 8280 70 8280 280 {}
N 6910 40 6910 280 {}
N 7630 40 7630 280 {}
N 7830 40 7830 280 {}
N 8090 40 8090 280 {}
N 8290 40 8290 280 {}
N 9345 -110 9345 280 {}
N 9610 -110 9610 280 {}
N 9160 70 9160 280 {}
N 9880 70 9880 280 {}
N 10080 70 10080 280 {}
N 10340 70 10340 280 {}
N 10540 70 10540 280 {}
N 9170 40 9170 280 {}
N 9890 40 9890 280 {}
N 10090 40 10090 280 {}
N 10350 40 10350 280 {}
N 10550 40 10550 280 {}
N 11605 -110 11605 280 {}
N 11870 -110 11870 280 {}
N 11420 70 11420 280 {}
N 12140 70 12140 280 {}
N 12340 70 12340 280 {}
N 12600 70 12600 280 {}
N 12800 70 12800 280 {}
N 11430 40 11430 280 {}
N 12150 40 12150 280 {}
N 12350 40 12350 280 {}
N 12610 40 12610 280 {}
N 12810 40 12810 280 {}
N 13865 -110 13865 280 {}
N 14130 -110 14130 280 {}
N 13680 70 13680 280 {}
N 14400 70 14400 280 {}
N 14600 70 14600 280 {}
N 14860 70 14860 280 {}
N 15060 70 15060 280 {}
N 13690 40 13690 280 {}
N 14410 40 14410 280 {}
N 14610 40 14610 280 {}
N 14870 40 14870 280 {}
N 15070 40 15070 280 {}
N -80 280 120 280 {}
N 120 280 130 280 {}
N 130 280 305 280 {}
N 305 280 570 280 {}
N 570 280 840 280 {}
N 840 280 850 280 {}
N 850 280 1040 280 {}
N 1040 280 1050 280 {}
N 1050 280 1300 280 {}
N 1300 280 1310 280 {}
N 1310 280 1500 280 {}
N 1500 280 1510 280 {}
N 1510 280 2380 280 {}
N 2380 280 2390 280 {}
N 2390 280 2565 280 {}
N 2565 280 2830 280 {}
N 2830 280 3100 280 {}
N 3100 280 3110 280 {}
N 3110 280 3300 280 {}
N 3300 280 3310 280 {}
N 3310 280 3560 280 {}
N 3560 280 3570 280 {}
N 3570 280 3760 280 {}
N 3760 280 3770 280 {}
N 3770 280 4640 280 {}
N 4640 280 4650 280 {}
N 4650 280 4825 280 {}
N 4825 280 5090 280 {}
N 5090 280 5360 280 {}
N 5360 280 5370 280 {}
N 5370 280 5560 280 {}
N 5560 280 5570 280 {}
N 5570 280 5820 280 {}
N 5820 280 5830 280 {}
N 5830 280 6020 280 {}
N 6020 280 6030 280 {}
N 6030 280 6900 280 {}
N 6900 280 6910 280 {}
N 6910 280 7085 280 {}
N 7085 280 7350 280 {}
N 7350 280 7620 280 {}
N 7620 280 7630 280 {}
N 7630 280 7820 280 {}
N 7820 280 7830 280 {}
N 7830 280 8080 280 {}
N 8080 280 8090 280 {}
N 8090 280 8280 280 {}
N 8280 280 8290 280 {}
N 8290 280 9160 280 {}
N 9160 280 9170 280 {}
N 9170 280 9345 280 {}
N 9345 280 9610 280 {}
N 9610 280 9880 280 {}
N 9880 280 9890 280 {}
N 9890 280 10080 280 {}
N 10080 280 10090 280 {}
N 10090 280 10340 280 {}
N 10340 280 10350 280 {}
N 10350 280 10540 280 {}
N 10540 280 10550 280 {}
N 10550 280 11420 280 {}
N 11420 280 11430 280 {}
N 11430 280 11605 280 {}
N 11605 280 11870 280 {}
N 11870 280 12140 280 {}
N 12140 280 12150 280 {}
N 12150 280 12340 280 {}
N 12340 280 12350 280 {}
N 12350 280 12600 280 {}
N 12600 280 12610 280 {}
N 12610 280 12800 280 {}
N 12800 280 12810 280 {}
N 12810 280 13680 280 {}
N 13680 280 13690 280 {}
N 13690 280 13865 280 {}
N 13865 280 14130 280 {}
N 14130 280 14400 280 {}
N 14400 280 14410 280 {}
N 14410 280 14600 280 {}
N 14600 280 14610 280 {}
N 14610 280 14860 280 {}
N 14860 280 14870 280 {}
N 14870 280 15060 280 {}
N 15060 280 15070 280 {}
