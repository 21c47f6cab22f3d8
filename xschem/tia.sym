v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 80 -80 80 -80 -40 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=fb dir=inout}
L 7 -100 40 -80 40 {}
T {fb} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 100 0 80 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vbp dir=in}
L 7 -40 -60 -40 -40 {}
T {vbp} -49 -36 0 0 0.2 0.2 {}
B 5 37.5 -62.5 42.5 -57.5 {name=vdd dir=inout}
L 7 40 -60 40 -40 {}
T {vdd} 31 -36 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} -9 64 0 0 0.2 0.2 {}
