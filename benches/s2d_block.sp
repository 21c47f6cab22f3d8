Buffer block small-signal differential gain and bandwidth, between dark TIAs and the limiter
.include build/xschem/bias.spice
.include build/xschem/tia.spice
.include build/xschem/s2d.spice
.include build/xschem/limiter.spice
.include build/xschem/cml_driver.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias vdd vbn vbp vdd 0 bias

* TIAS
* Both TIAs are dark, so the buffer's inputs sit at the TIAs' own output
* level at every corner. The AC photocurrent reaches the main TIA only, as in
* the receiver, and each input is driven through its TIA's output impedance.
iph cathode anode dc 0 ac 1
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}
xtia in in tia_out vbp vdd 0 tia
xdummy dummy_in dummy_in dummy_out vbp vdd 0 tia
xcdummy dummy_in 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1

* BUFFER
xs2d dummy_out tia_out s2d_p s2d_n vdd 0 s2d

* ESTIMATED WIRE LOADS
* The routes between the blocks are not drawn yet.
cw1 tia_out 0 10f
cw2 dummy_out 0 10f
cw3 s2d_p 0 10f
cw4 s2d_n 0 10f

* LIMITER
xlim s2d_p s2d_n lim_p lim_n lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n
+ lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n lim_p lim_n vbn vdd 0 limiter

* DRIVER AND LOADS
xdrv lim_p lim_n outp outn vbn vdd 0 cml_driver
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
op
let cm = (v(s2d_p) + v(s2d_n))/2
let input = v(tia_out)
echo "cm_v = $&cm"
echo "input_v = $&input"

ac dec 40 1e6 20e9
let gain = abs((v(s2d_p) - v(s2d_n))/(v(tia_out) - v(dummy_out)))
meas ac gain_ref find gain at=10e6
let edge = gain_ref/sqrt(2)
meas ac f_3db when gain=$&edge fall=1
let gain_db = 20*log10(gain_ref)
let bw_mhz = f_3db/1e6
echo "gain = $&gain_ref"
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"

* CHAIN AROUND THE BUFFER
let transimpedance = abs(v(tia_out))
let driver = abs((v(outp) - v(outn))/(v(lim_p) - v(lim_n)))
meas ac zt_ohm find transimpedance at=10e6
meas ac driver_gain find driver at=10e6
.endc
.end
