Dark power-up with C_I discharged: settling of the DC loop and its booster
.include spice/carlimo.spice

* The analog receiver without the sequencer: the test controls sit low, as the
* sequencer's gated outputs do in mission mode.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
* Both rise from zero in 1 us. The run starts from every node at 0 V, so C_I,
* the booster's timers and its lock start discharged. The operating point
* takes their DC values.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref 0 ibias dc 50u pwl(0 0 1u 50u)

* PHOTODIODE, DARK
iph cathode anode dc 0
cpd anode cathode 0.5p
rpd anode in 20
rcathode vdd cathode 1

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
* The loop's gain makes 0.1 mV on ctl worth tens of millivolts at the output,
* so the operating point is solved to about 10 uV, not to 0.1 %.
option reltol=1e-5
save xdut.xdc.ctl outp outn

* DARK OPERATING POINT
op
let ctl_dark = v(xdut.xdc.ctl)
set ctl_dark_value = $&ctl_dark
let out_dark = 1e3*(v(outp) - v(outn))
set out_dark_value = $&out_dark

* POWER-UP
* Settled means ctl stays within 0.5 mV of the dark operating point to the end
* of the run. 0.5 mV moves the sink by about 0.3 uA, half the dark loop's
* linear range at IN. A limit cycle keeps leaving that band, so it reads as
* the end of the run.
tran 20n 150u 0 20n uic
let ctl = v(xdut.xdc.ctl)
let error = abs(ctl - $ctl_dark_value)
meas tran t_last when error=0.5m cross=last
meas tran ctl_min min ctl from=100u to=150u
meas tran ctl_max max ctl from=100u to=150u
meas tran ctl_end find ctl at=150u
let ripple_mv = 1e3*(ctl_max - ctl_min)
let end_error_mv = 1e3*abs(ctl_end - $ctl_dark_value)
let unsettled = end_error_mv gt 0.5
let settle_us = 1e6*((1 - unsettled)*t_last + unsettled*150u)
echo "ctl_dark_v = $ctl_dark_value"
echo "out_dark_mv = $out_dark_value"
echo "settle_us = $&settle_us"
echo "end_error_mv = $&end_error_mv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
