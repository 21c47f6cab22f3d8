Limiter small-signal gain and bandwidth in the receiver, loaded by the driver
.include spice/carlimo.spice

* The analog receiver without the sequencer, whose gated outputs sit low in
* mission mode: Icarus runs one analysis in an ngspice process, and this deck
* runs several.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PHOTODIODE
iph cathode anode dc 0 ac 1
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
op
ac dec 40 1e6 20e9

* The ratio of the limiter's output to its input leaves out the DC loop,
* which only acts below a few hundred kHz.
let lim_in = v(xdut.s2d_p)-v(xdut.s2d_n)
let lim_out = v(xdut.lim_p)-v(xdut.lim_n)
let gain = abs(lim_out/lim_in)
meas ac gain_ref find gain at=10e6
let edge = gain_ref/sqrt(2)
meas ac f_3db when gain=$&edge fall=1
meas ac gain_peak max gain
let gain_db = 20*log10(gain_ref)
let peaking_db = 20*log10(gain_peak/gain_ref)
let bw_mhz = f_3db/1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* DATASHEET CURVES
let transimpedance = abs(v(xdut.tia_out))
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt transimpedance gain
.endc
.end
