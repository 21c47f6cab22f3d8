TIA pair transimpedance, bandwidth and input capacitance, loaded by the buffer
.include build/xschem/bias.spice
.include build/xschem/s2d.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias vdd vbn vbp vdd 0 bias

* TIA PAIR
* fb is tied to in, as in the receiver, and both outputs drive the buffer.
xdut in in out dummy_in dummy_out vbp vdd 0 tia_pair
xs2d dummy_out out s2d_p s2d_n vdd 0 s2d

* PHOTODIODE
iph cathode anode dc 0 ac 0
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* INPUT CAPACITANCE
* A second pair with in and fb driven together from a source at their dark
* level and out held at its own, so RF's far end stands still and the loop
* neither multiplies nor hides the capacitance. Both levels are copied from
* the first pair's operating point below. The input admittance is then
* 1/RF + jwC, and C is read from its imaginary part at 100 MHz.
xcap cap_in cap_in cap_out cap_dummy_in cap_dummy_out vbp vdd 0 tia_pair
xs2d_cap cap_dummy_out cap_out cap_s2d_p cap_s2d_n vdd 0 s2d
vdrive cap_in 0 dc 0.6 ac 0
vhold cap_out 0 dc 0.6

.control
set num_threads=1
op
let level = v(in)
let held = v(out)
let dummy_level = v(dummy_out)
echo "in_v = $&level"
echo "out_v = $&held"
echo "dummy_out_v = $&dummy_level"
alter vdrive dc=$&level
alter vhold dc=$&held

* TRANSIMPEDANCE
* Taken between the two outputs, as the buffer amplifies it, so any signal
* that the layout couples into the dummy counts against it.
alter iph acmag=1
ac dec 40 1e6 20e9
let zt = abs(v(out)-v(dummy_out))
meas ac zt_ref find zt at=1e6
let edge = zt_ref/sqrt(2)
meas ac f_3db when zt=$&edge fall=1
meas ac zt_peak max zt
let zt_kohm = zt_ref/1e3
let bw_mhz = f_3db/1e6
let peaking_db = 20*log10(zt_peak/zt_ref)
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* INPUT CAPACITANCE
alter iph acmag=0
alter vdrive acmag=1
ac lin 1 100e6 100e6
let admittance = -i(vdrive)
let in_cap_ff = imag(admittance)/(2*pi*100e6)*1e15
let rf_ohm = 1/real(admittance)
echo "in_cap_ff = $&in_cap_ff"
echo "rf_ohm = $&rf_ohm"
.endc
.end
