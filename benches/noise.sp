Input-referred noise of the receiver from .noise, 1 MHz to 875 MHz
.include spice/carlimo.spice

* The analog receiver without the sequencer, whose gated outputs sit low in
* mission mode: Icarus runs one analysis in an ngspice process, and this deck
* runs several.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PHOTODIODE
* The photodiode's own shot noise is not counted: the figure is the receiver's.
iph cathode anode dc 0 ac 1
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

* POLY RESISTOR NOISE CHECK
* A lone res_high_po against an ideal resistor, to show that the kit's poly
* gives its 4kT/R at the corner's temperature.
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
itest 0 rpoly dc 0 ac 1
rideal rideal 0 10k
iideal 0 rideal dc 0 ac 1

.control
set num_threads=1
op
noise v(outp,outn) iph dec 40 1e6 875e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata input_noise.txt inoise_spectrum
setplot noise2
let in_rms_ua = inoise_total*1e6
let out_rms_mv = onoise_total*1e3
echo "in_rms_ua = $&in_rms_ua"
echo "out_rms_mv = $&out_rms_mv"

* 4kT/R OF THE POLY RESISTOR
* A one-point noise run leaves its spectrum as the current plot.
ac lin 1 1e6 1e6
let r_poly = abs(v(rpoly))
set r_poly_value = $&r_poly
noise v(rpoly) itest lin 1 1e6 1e6
let density_poly = inoise_spectrum
set density_poly_value = $&density_poly
noise v(rideal) iideal lin 1 1e6 1e6
let density_ideal = inoise_spectrum
let poly_noise_ratio = ($density_poly_value^2*$r_poly_value)/(density_ideal^2*10e3)
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
