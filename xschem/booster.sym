v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
T {@symname} -70 85 0 0 0.3 0.3 {}
T {@name} -70 -100 0 0 0.3 0.3 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lp dir=in}
L 7 -120 -40 -100 -40 {}
T {lp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ln dir=in}
L 7 -120 0 -100 0 {}
T {ln} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=fp dir=inout}
L 7 120 0 100 0 {}
T {fp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=fn dir=inout}
L 7 120 40 100 40 {}
T {fn} 95 34 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ctl dir=inout}
L 7 120 -40 100 -40 {}
T {ctl} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=nd dir=inout}
L 7 120 60 100 60 {}
T {nd} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=hold dir=in}
L 7 -120 40 -100 40 {}
T {hold} -95 34 0 0 0.2 0.2 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vbn dir=in}
L 7 -40 100 -40 80 {}
T {vbn} -49 64 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vbp dir=in}
L 7 0 -100 0 -80 {}
T {vbp} -9 -76 0 0 0.2 0.2 {}
B 5 57.5 -102.5 62.5 -97.5 {name=vdd dir=inout}
L 7 60 -100 60 -80 {}
T {vdd} 51 -76 0 0 0.2 0.2 {}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
L 7 40 100 40 80 {}
T {vss} 31 64 0 0 0.2 0.2 {}
