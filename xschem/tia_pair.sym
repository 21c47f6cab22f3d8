v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 120 -80 120 -80 -40 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=inout}
L 7 -100 20 -80 20 {}
T {fb} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 100 0 80 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dummy_in dir=inout}
L 7 -100 60 -80 60 {}
T {dummy_in} -75 54 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=dummy_out dir=out}
L 7 100 60 80 60 {}
T {dummy_out} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbp dir=in}
L 7 -100 100 -80 100 {}
T {vbp} -75 94 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 7 0 -60 0 -40 {}
T {vdd} -9 -36 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 140 0 120 {}
T {vss} -9 104 0 0 0.2 0.2 {}
