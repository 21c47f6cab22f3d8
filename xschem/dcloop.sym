v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lp dir=in}
L 7 -100 0 -80 0 {}
T {lp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ln dir=in}
L 7 -100 20 -80 20 {}
T {ln} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=sink dir=inout}
L 7 100 0 80 0 {}
T {sink} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=sink_dummy dir=inout}
L 7 100 20 80 20 {}
T {sink_dummy} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=hold dir=in}
L 7 -100 40 -80 40 {}
T {hold} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
L 7 -100 60 -80 60 {}
T {vbn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbp dir=in}
L 7 -100 80 -80 80 {}
T {vbp} -75 74 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 100 40 80 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 100 60 80 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
