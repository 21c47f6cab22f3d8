Test comparator at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* COMPARATOR
xcmp_e inp_e inn_e out_e vdd vbn_e vdd 0 test_cmp
xbias_e ibias_e vdd vbn_e vbp_e vdd 0 bias
iref_e 0 ibias_e 50u
vdiff_e diff_e 0 dc 0
binp_e inp_e 0 v={out_cm}+v(diff_e)/2
binn_e inn_e 0 v={out_cm}-v(diff_e)/2

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vdiff_e -10m 10m 0.25m
wrdata comparator_dc.txt v(out_e)
.endc
.end
