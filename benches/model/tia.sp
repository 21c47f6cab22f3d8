TIA pair at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
.include header.spice
.include cells.spice
.include levels.spice

* TIA, LARGE SIGNAL
* The main TIA of a pair with its loop closed, driven by a current
xtia_h in_h in_h out_h dummy_in_h dummy_out_h vbp_h vdd 0 tia_pair
xbias_h ibias_h vdd vbn_h vbp_h vdd 0 bias
iref_h 0 ibias_h 50u
iin_h 0 in_h dc 0

* TIA AMPLIFIER, OPEN LOOP
* The feedback end sits at the input's dark level, so RF loads the output as
* in the closed loop.
xtia_g in_g fb_g out_g dummy_in_g dummy_out_g vbp_g vdd 0 tia_pair
xbias_g ibias_g vdd vbn_g vbp_g vdd 0 bias
iref_g 0 ibias_g 50u
vac_g ac_g 0 dc 0 ac 1
bin_g in_g 0 v={in_dark}+v(ac_g)
vfb_g fb_g 0 {in_dark}

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* TIA AMPLIFIER
ac dec 40 1e6 20e9
wrdata tia_open_ac.txt v(out_g) i(bin_g)

* LIMITS OF THE TIA
dc iin_h -0.8m 0.8m 20u
wrdata tia_dc.txt v(out_h)
.endc
.end
