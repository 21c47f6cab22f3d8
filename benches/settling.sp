Duty-cycle settling at 20 uApp from a DC-loop state 3 uA away from its operating point
.include spice/carlimo.spice
.include build/stimuli/settling.sp

xdut in outp outn ibias tck trst_n tmode tpass tdone vdd 0 carlimo

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* TESTER PINS IDLE
vtck tck_src 0 0
rtck tck_src tck 50
vtrst_n trst_n_src 0 {vdd}
rtrst_n trst_n_src trst_n 50
vtmode tmode_src 0 0
rtmode tmode_src tmode 50

* PHOTODIODE
* The stimulus holds 3 uA above the pattern's average until the lead-in, so
* the operating point leaves the sink 3 uA high when the traffic starts.
xphoto pd 0 photocurrent
cpd pd 0 0.5p
rpd pd in 20

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xdc.ctl)
* 20 ps steps resolve the duty cycle to a fraction of a percent, not the eye.
tran 20p 6.2u 0 20p
let high = v(outp) gt v(outn)
let period = 127*800p
let first = 6.6n
set report = ""
foreach k 0 9 19 29 39 49 59
  let t1 = first + $k*period
  let t2 = t1 + period
  meas tran duty_$k avg high from=$&t1 to=$&t2
  let pct = 100*duty_$k
  echo "duty_period_$k = $&pct"
end
let ideal = 100*64/127
let error_first = 100*duty_0 - ideal
let error_last = 100*duty_59 - ideal
meas tran ctl_first find v(xdut.xcore.xdc.ctl) at=6.6n
meas tran ctl_last find v(xdut.xcore.xdc.ctl) at=6.1u
let ctl_slope = 1e3*(ctl_last - ctl_first)/(6.1 - 0.0066)
echo "duty_ideal_pct = $&ideal"
echo "duty_error_first_pct = $&error_first"
echo "duty_error_last_pct = $&error_last"
echo "ctl_slope_mv_per_us = $&ctl_slope"
.endc
.end
