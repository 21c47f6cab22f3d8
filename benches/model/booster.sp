Acquisition booster of the DC loop at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* BOOSTER
* The limiter's outputs are driven about their dark common mode. ctl and the
* integrator's output out are held at the same voltage, so the hold gate
* between them carries nothing and the source on ctl carries the booster's
* current alone.
xdc lp ln sink sink 0 vbn vbp vdd 0 dcloop
xbias ibias vdd vbn vbp vdd 0 bias
iref 0 ibias 50u
blp lp 0 v={lim_cm}+v(diff)/2
bln ln 0 v={lim_cm}-v(diff)/2
vsink sink 0 {in_dark}
vctl xdc.ctl 0 0.7
vout xdc.out 0 0.7

* LIMITER OUTPUT
* A step to 100 mV arms the up side for a boost of about 25 us, long enough
* for the pull on the integrator's output, which the source on out takes, to
* settle. A step to 40 mV keeps it boosting, and a ramp of 2 mV/us down to
* 10 mV ends it at the threshold. An up boost does not lock the down side, so
* the down side is armed and ended the same way at once. Arming times up to
* 7 us fit.
vdiff diff 0 pwl(
+ 0 0 1u 0 1.001u 0.1 21u 0.1 21.001u 0.04 36u 0.01 36.001u 0
+ 37u 0 37.001u -0.1 46u -0.1 46.001u -0.04 61u -0.01 61.001u 0)

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Trapezoidal integration rings in the current of a source that holds a
* capacitor's node, here C_I, after every switching edge.
option method=gear
save i(vctl) i(vout) v(diff)
tran 10n 62u 0 20n
wrdata booster_tran.txt i(vctl) i(vout) v(diff)
.endc
.end
