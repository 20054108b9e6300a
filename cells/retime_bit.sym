v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 90 -60 90 {}
L 4 -80 -90 -60 -90 {}
L 4 60 -90 80 -90 {}
L 4 60 -60 80 -60 {}
L 4 60 -30 80 -30 {}
L 4 -80 30 -60 30 {}
L 4 -80 60 -60 60 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -60 80 -50 90 {}
L 4 -50 90 -60 100 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ck dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=in dir=in}
B 5 77.5 -92.5 82.5 -87.5 {name=out dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=k0p dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=k0n dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=refp dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=refn dir=inout}
B 5 -2.5 -132.5 2.5 -127.5 {name=vddd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -60 -150 0 0 0.25 0.25 {}
T {ck} -45 84 0 0 0.15 0.15 {}
T {in} -55 -94 0 0 0.15 0.15 {}
T {out} 30 -94 0 0 0.15 0.15 {}
T {k0p} 30 -64 0 0 0.15 0.15 {}
T {k0n} 30 -34 0 0 0.15 0.15 {}
T {refp} -55 26 0 0 0.15 0.15 {}
T {refn} -55 56 0 0 0.15 0.15 {}
T {vddd} 5 -106 0 0 0.15 0.15 {}
T {vss} 5 94 0 0 0.15 0.15 {}
