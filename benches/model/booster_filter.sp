Filter of the DC loop's acquisition booster at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* BOOSTER
* As in the booster deck: ctl and out held at the same voltage, so the source
* on ctl carries the booster's current alone.
xdc lp ln sink sink 0 vbn vbp vdd 0 dcloop
xbias ibias vdd vbn vbp vdd 0 bias
iref 0 ibias 50u
blp lp 0 v={lim_cm}+v(diff)/2
bln ln 0 v={lim_cm}-v(diff)/2
vsink sink 0 {in_dark}
vctl xdc.ctl 0 0.7
vout xdc.out 0 0.7

* LIMITER OUTPUT
* 100 mV from 0.2 us to 7 us boosts, and the step back to 0 ends the boost
* after the filter's delay.
vdiff diff 0 pwl(0 0 0.2u 0 0.201u 0.1 7u 0.1 7.001u 0)

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Trapezoidal integration rings in the current of a source that holds C_I.
option method=gear
save i(vctl) v(diff)
tran 10n 10u 0 20n
wrdata booster_filter.txt i(vctl) v(diff)
.endc
.end
