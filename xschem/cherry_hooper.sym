v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
T {@symname} 10 85 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
L 7 100 0 80 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 7 100 20 80 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=fbp dir=inout}
L 7 100 40 80 40 {}
T {fbp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=fbn dir=inout}
L 7 100 60 80 60 {}
T {fbn} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 7 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 7 0 -40 0 -20 {}
T {vdd} -9 -16 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} -9 64 0 0 0.2 0.2 {}
