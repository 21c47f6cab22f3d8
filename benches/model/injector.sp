Current injector at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* INJECTOR, ONE INSTANCE FOR EACH SETTING
xbias_d ibias_d vdd vbn_d vbp_d vdd 0 bias
iref_d 0 ibias_d 50u
xinj_big_pos out_d1 vdd vdd vdd vbn_d vbp_d vdd 0 test_inj
xinj_big_neg out_d2 vdd 0 vdd vbn_d vbp_d vdd 0 test_inj
xinj_small_pos out_d3 vdd vdd 0 vbn_d vbp_d vdd 0 test_inj
xinj_small_neg out_d4 vdd 0 0 vbn_d vbp_d vdd 0 test_inj
bout_d1 out_d1 0 v={in_dark}
bout_d2 out_d2 0 v={in_dark}
bout_d3 out_d3 0 v={in_dark}
bout_d4 out_d4 0 v={in_dark}

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
print i(bout_d1) i(bout_d2) i(bout_d3) i(bout_d4) > injector.txt
.endc
.end
