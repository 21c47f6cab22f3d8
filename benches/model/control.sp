Control node and sink of the DC loop at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* CONTROL NODE AND SINK
* The limiter's outputs and the sink sit at their dark levels, and a source
* drives ctl, for the control node's admittance and the sink current. HOLD
* is high, which keeps the booster off and takes the integrator's output
* (about 50 fF, 0.2 % of C_I at tt) off ctl. With HOLD low, every point of
* the sweep needed gmin stepping on the extracted DC loop.
xdc lp ln sink sink vdd vbn vbp vdd 0 dcloop
xbias ibias vdd vbn vbp vdd 0 bias
iref 0 ibias 50u
vlp lp 0 {lim_cm}
vln ln 0 {lim_cm}
vsink sink 0 {in_dark}
vctl xdc.ctl 0 dc 0.7 ac 1

* Nodes between the booster's off switches float in DC, and without a shunt
* every point of the sweep needed gmin stepping. A shunt of 1e11 ohm at
* every node was the largest that removed it, and it moves the sink current
* by at most tens of picoamperes and C_I not at all.
.option rshunt=1e11

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set supply = $&supply
ac dec 40 10 1e9
wrdata control_ac.txt i(vctl)
dc vctl 0 $supply 20m
wrdata sink_dc.txt i(vsink)
.endc
.end
