DC loop at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* DC LOOP
* The limiter's outputs and the sink sit at their dark levels, and ctl is held
* by a source. In the first copy that source's current is the integrator's
* output. In the second it drives ctl, for the control node's admittance and
* the sink current.
xdc_c lp_c ln_c sink_c sink_c 0 vbn_c vbp_c vdd 0 dcloop
xbias_c ibias_c vdd vbn_c vbp_c vdd 0 bias
iref_c 0 ibias_c 50u
vdiff_c diff_c 0 dc 0 ac 1
blp_c lp_c 0 v={lim_cm}+v(diff_c)/2
bln_c ln_c 0 v={lim_cm}-v(diff_c)/2
vsink_c sink_c 0 {in_dark}
vctl_c xdc_c.ctl 0 dc 0.7

xdc_f lp_f ln_f sink_f sink_f 0 vbn_f vbp_f vdd 0 dcloop
xbias_f ibias_f vdd vbn_f vbp_f vdd 0 bias
iref_f 0 ibias_f 50u
vlp_f lp_f 0 {lim_cm}
vln_f ln_f 0 {lim_cm}
vsink_f sink_f 0 {in_dark}
vctl_f xdc_f.ctl 0 dc 0.7 ac 1

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set supply = $&supply

* INTEGRATOR'S RESPONSE AND THE CONTROL NODE'S ADMITTANCE
ac dec 40 10 1e9
wrdata integrator_ac.txt i(vctl_c)
wrdata control_ac.txt i(vctl_f)

* INTEGRATOR AND SINK
dc vdiff_c -0.2 0.2 5m
wrdata integrator_dc.txt i(vctl_c)
dc vctl_f 0 $supply 20m
wrdata sink_dc.txt i(vsink_f)
.endc
.end
