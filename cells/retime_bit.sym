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
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ck dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=in dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=out dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=k0p dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=k0n dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=refp dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=refn dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vddd dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -40 -130 0 0 0.25 0.25 {}
T {ck} -55 -104 0 0 0.15 0.15 {}
T {in} -55 -84 0 0 0.15 0.15 {}
T {out} 30 -104 0 0 0.15 0.15 {}
T {k0p} 30 -84 0 0 0.15 0.15 {}
T {k0n} 30 -64 0 0 0.15 0.15 {}
T {refp} -55 36 0 0 0.15 0.15 {}
T {refn} -55 56 0 0 0.15 0.15 {}
T {vddd} -55 76 0 0 0.15 0.15 {}
T {vss} -55 96 0 0 0.15 0.15 {}
