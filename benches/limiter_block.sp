Limiter block small-signal gain and bandwidth, loaded by the driver
.include build/xschem/bias.spice
.include build/xschem/tia.spice
.include build/xschem/s2d.spice
.include build/xschem/cml_driver.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias vdd vbn vbp vdd 0 bias

* INPUT
* A dark TIA drives both buffer inputs, so the limiter sees the buffer's own
* common mode at every corner, and the AC input rides on it in antiphase.
xtia dark dark tia_out vbp vdd 0 tia
xs2d tia_out tia_out s2d_p s2d_n vdd 0 s2d
vinp inp s2d_p dc 0 ac 0.5
vinn inn s2d_n dc 0 ac 0.5 180

* LIMITER
* Each cell's feedback ends are tied to its own outputs, as in the receiver.
xlim inp inn lim_p lim_n lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n
+ lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n lim_p lim_n vbn vdd 0 limiter

* DRIVER AND LOADS
xdrv lim_p lim_n outp outn vbn vdd 0 cml_driver
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
op
ac dec 40 1e6 20e9
let gain = abs((v(lim_p)-v(lim_n))/(v(inp)-v(inn)))
meas ac gain_ref find gain at=10e6
let edge = gain_ref/sqrt(2)
meas ac f_3db when gain=$&edge fall=1
let gain_db = 20*log10(gain_ref)
let bw_mhz = f_3db/1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
