v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 360 -80 360 -80 -20 {}
T {@symname} -60 365 0 0 0.3 0.3 {}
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
B 5 97.5 37.5 102.5 42.5 {name=o1p dir=out}
L 7 100 40 80 40 {}
T {o1p} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=o1n dir=out}
L 7 100 60 80 60 {}
T {o1n} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=o2p dir=out}
L 7 100 80 80 80 {}
T {o2p} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=o2n dir=out}
L 7 100 100 80 100 {}
T {o2n} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=o3p dir=out}
L 7 100 120 80 120 {}
T {o3p} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=o3n dir=out}
L 7 100 140 80 140 {}
T {o3n} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=fb1p dir=inout}
L 7 100 160 80 160 {}
T {fb1p} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=fb1n dir=inout}
L 7 100 180 80 180 {}
T {fb1n} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=fb2p dir=inout}
L 7 100 200 80 200 {}
T {fb2p} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=fb2n dir=inout}
L 7 100 220 80 220 {}
T {fb2n} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=fb3p dir=inout}
L 7 100 240 80 240 {}
T {fb3p} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=fb3n dir=inout}
L 7 100 260 80 260 {}
T {fb3n} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=fb4p dir=inout}
L 7 100 280 80 280 {}
T {fb4p} 75 274 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=fb4n dir=inout}
L 7 100 300 80 300 {}
T {fb4n} 75 294 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 7 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=vdd dir=inout}
L 7 100 320 80 320 {}
T {vdd} 75 314 0 1 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=vss dir=inout}
L 7 100 340 80 340 {}
T {vss} 75 334 0 1 0.2 0.2 {}
