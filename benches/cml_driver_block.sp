CML driver block: differential output swing into 100 ohm, driven by the limiter at its limits
.include build/xschem/bias.spice
.include build/xschem/tia.spice
.include build/xschem/s2d.spice
.include build/xschem/limiter.spice
.include build/xschem/test_cmp.spice

* SUPPLY AND BIAS
* The driver takes its supply through vdrv, which reads both tails.
vdd vdd 0 {vdd}
vdrv vdd vdd_drv 0
iref 0 ibias 50u
xbias ibias vdd vbn vbp vdd 0 bias

* INPUT
* A dark TIA and the buffer set the limiter's input common mode, and a
* differential step from +50 mV to -50 mV in series with the buffer's outputs
* drives the limiter hard into each polarity in turn.
xtia dark dark tia_out vbp vdd 0 tia
xs2d tia_out tia_out s2d_p s2d_n vdd 0 s2d
vinp inp s2d_p pwl(0 0 1n 0 1.1n 25m 4.2n 25m 4.3n -25m 7.4n -25m)
vinn inn s2d_n pwl(0 0 1n 0 1.1n -25m 4.2n -25m 4.3n 25m 7.4n 25m)
xlim inp inn lim_p lim_n lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n
+ lim1_p lim1_n lim2_p lim2_n lim3_p lim3_n lim_p lim_n vbn vdd 0 limiter

* DRIVER AND LOADS
* The test comparator is off, as in mission mode.
xdrv lim_p lim_n outp outn vbn vdd_drv 0 cml_driver
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p
xcmp outp outn cmp 0 vbn vdd 0 test_cmp

.control
set num_threads=1
save v(outp) v(outn) v(lim_p) v(lim_n) i(vdrv)
tran 5p 7.4n

* SETTLED LEVELS
* Each level is averaged over the last 0.6 ns of its 3.1 ns run.
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let drive = v(lim_p) - v(lim_n)
meas tran high avg diff from=3.6n to=4.2n
meas tran low avg diff from=6.8n to=7.4n
meas tran cm_high avg common from=3.6n to=4.2n
meas tran cm_low avg common from=6.8n to=7.4n
meas tran in_high avg drive from=3.6n to=4.2n
meas tran in_low avg drive from=6.8n to=7.4n
meas tran supply avg i(vdrv) from=3.6n to=4.2n
let swing = 1e3 * (high - low)
let cm = (cm_high + cm_low) / 2
let input = 1e3 * (in_high - in_low)
let current = 1e3 * supply
echo "swing_mvpp = $&swing"
echo "cm_v = $&cm"
echo "input_mvpp = $&input"
echo "supply_ma = $&current"
.endc
.end
