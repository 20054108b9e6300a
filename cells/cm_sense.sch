v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -240 -160 0 -160 {lab=outp}
N 0 -160 280 -160 {lab=outp}
N 0 -160 0 -110 {lab=outp}
N 280 -160 280 -110 {lab=outp}
N 0 -50 0 0 {lab=cm}
N 280 -50 280 0 {lab=cm}
N 0 0 280 0 {lab=cm}
N 280 0 560 0 {lab=cm}
N 0 0 0 50 {lab=cm}
N 280 0 280 50 {lab=cm}
N -240 160 0 160 {lab=outn}
N 0 160 280 160 {lab=outn}
N 0 160 0 110 {lab=outn}
N 280 160 280 110 {lab=outn}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=outp}
C {ipin.sym} -240 160 0 0 {name=p2 lab=outn}
C {opin.sym} 560 0 0 0 {name=p3 lab=cm}
C {iopin.sym} -240 260 0 1 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 280 -80 0 0 {name=R3 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -80 2 1 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 80 2 1 {name=R4 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {R3: 40 kOhm: light on the output} 300 -40 0 0 0.2 0.2 {}
T {C3: 4 MHz zero, below cm crossover} -230 -40 0 0 0.2 0.2 {}
T {R4: as R3} 300 20 0 0 0.2 0.2 {}
T {C4: as C3} -230 20 0 0 0.2 0.2 {}
T {cm_sense: resistive common-mode sense of one opamp's outputs} -240 -260 0 0 0.4 0.4 {}
