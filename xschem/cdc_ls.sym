v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
T {@symname} -40 -95 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
L 4 -100 -50 -80 -50 {}
T {vdd} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vaon dir=inout}
L 4 -100 -30 -80 -30 {}
T {vaon} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vnb dir=in}
L 4 -100 10 -80 10 {}
T {vnb} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in dir=in}
L 4 -100 30 -80 30 {}
T {in} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=out}
L 4 80 -50 100 -50 {}
T {out} 75 -56 0 1 0.2 0.2 {}
