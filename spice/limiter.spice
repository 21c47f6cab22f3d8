* Four modified Cherry-Hooper cells. Each cell's feedback pins are tied to its
* own outputs here; the loop-gain bench opens them instead.
.subckt limiter inp inn outp outn vbn vdd vss
x1 inp inn o1p o1n o1p o1n vbn vdd vss cherry_hooper
x2 o1p o1n o2p o2n o2p o2n vbn vdd vss cherry_hooper
x3 o2p o2n o3p o3n o3p o3n vbn vdd vss cherry_hooper
x4 o3p o3n outp outn outp outn vbn vdd vss cherry_hooper

* WIRE LOADS
cw1 o1p vss 10f
cw2 o1n vss 10f
cw3 o2p vss 10f
cw4 o2n vss 10f
cw5 o3p vss 10f
cw6 o3n vss 10f
.ends
