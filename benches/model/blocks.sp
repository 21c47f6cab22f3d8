Receiver blocks at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found. Each fixture is a block or a
* short chain of blocks at those levels: with a whole receiver in the
* circuit, every point of a sweep needs gmin stepping, and the DC loop's
* nanoampere currents slow every other fixture's sweep, so it has a deck of
* its own.
.include header.spice
.include cells.spice
.include levels.spice

* SIGNAL PATH, LARGE SIGNAL
* The buffer, the limiter and the driver in a chain, driven about the TIA's
* dark output by a differential source that carries every stage into its
* limits, and the main TIA of a pair with its loop closed, driven by a
* current.
xs2d_b inp_b inn_b s2d_p_b s2d_n_b vdd 0 s2d
xlim_b s2d_p_b s2d_n_b lim_p_b lim_n_b lim1_p_b lim1_n_b lim2_p_b lim2_n_b lim3_p_b lim3_n_b
+ lim1_p_b lim1_n_b lim2_p_b lim2_n_b lim3_p_b lim3_n_b lim_p_b lim_n_b vbn_b vdd 0 limiter
xdrv_b lim_p_b lim_n_b outp_b outn_b vbn_b vdd 0 cml_driver
xbias_b ibias_b vdd vbn_b vbp_b vdd 0 bias
iref_b 0 ibias_b 50u
rload_b outp_b outn_b 100
vdiff_b diff_b 0 dc 0
binp_b inp_b 0 v={tia_dark}+v(diff_b)/2
binn_b inn_b 0 v={tia_dark}-v(diff_b)/2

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
* DARK LEVELS AND THE INJECTOR'S CURRENTS
op
print i(bout_d1) i(bout_d2) i(bout_d3) i(bout_d4) > injector.txt

* TIA AMPLIFIER
ac dec 40 1e6 20e9
wrdata tia_open_ac.txt v(out_g) i(bin_g)

* LIMITS OF THE SIGNAL PATH
dc vdiff_b -0.4 0.4 10m
wrdata chain_dc.txt v(s2d_p_b) v(s2d_n_b) v(lim1_p_b) v(lim1_n_b) v(lim2_p_b) v(lim2_n_b)
+ v(lim3_p_b) v(lim3_n_b) v(lim_p_b) v(lim_n_b) v(outp_b) v(outn_b)
dc iin_h -0.8m 0.8m 20u
wrdata tia_dc.txt v(out_h)

* COMPARATOR
dc vdiff_e -10m 10m 0.25m
wrdata comparator_dc.txt v(out_e)
.endc
.end
