DC-cancellation loop alone: integrator offset and transconductance around an ideal plant
.include build/xschem/bias.spice

xdc lp ln sink sink_dummy 0 vbn vbp vdd 0 dcloop
xbias ibias vdd vbn vbp vdd 0 bias

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PLANT
* Stands in for TIA, buffer and limiter. SINK is held at the TIA input's level
* and its current sensed. lp and ln sit near the limiter output's common mode,
* 0.25 V below the supply, and differ by 10 mV for each uA that the sink's net
* current falls short of 0.3 mA. At that gain a step of the target settles as
* one pole of tens of microseconds, far below the ripple filter's pole.
.param plant_gain=1e4 target=0.3m
vsink sink 0 0.8
vdummy sink_dummy 0 0.8
blp lp 0 v = {vdd - 0.25} + 0.5 * plant_gain * (i(vsink) + target)
bln ln 0 v = {vdd - 0.25} - 0.5 * plant_gain * (i(vsink) + target)

* A known current into C_I moves the balance by that current over the
* integrator's transconductance.
iprobe 0 xdc.ctl dc 0

.control
set num_threads=1
* The loop's gain makes 0.1 mV on ctl worth tens of millivolts at the output,
* so the operating point is solved to about 10 uV, not to 0.1 %.
option reltol=1e-5
op
let offset = 1e3 * abs(v(lp) - v(ln))
let sink = -1e3 * i(vsink)
let ctl = v(xdc.ctl)
echo "offset_mv = $&offset"
echo "sink_ma = $&sink"
echo "ctl_v = $&ctl"
alter iprobe dc=0.5n
op
let low = v(lp) - v(ln)
set low = $&low
alter iprobe dc=-0.5n
op
let gm = 1 / (v(lp) - v(ln) - $low)
echo "gm_ns = $&gm"
.endc
.end
