Integrator of the DC loop at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found. The control node and the sink
* have a deck of their own: with both copies of the DC loop in one circuit,
* every point of either sweep needed gmin stepping once the booster was in
* the extracted DC loop.
.include header.spice
.include cells.spice
.include levels.spice

* INTEGRATOR
* The limiter's outputs and the sink sit at their dark levels. ctl is held by
* a source, and a source on the integrator's output net out takes its
* current. HOLD is high, so the booster stays off and leaves the
* integrator's inputs apart through the sweep.
xdc lp ln sink sink vdd vbn vbp vdd 0 dcloop
xbias ibias vdd vbn vbp vdd 0 bias
iref 0 ibias 50u
vdiff diff 0 dc 0 ac 1
blp lp 0 v={lim_cm}+v(diff)/2
bln ln 0 v={lim_cm}-v(diff)/2
vsink sink 0 {in_dark}
vctl xdc.ctl 0 dc 0.7
vout xdc.out 0 dc 0.7

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
ac dec 40 10 1e9
wrdata integrator_ac.txt i(vout)
dc vdiff -0.2 0.2 5m
wrdata integrator_dc.txt i(vout)
.endc
.end
