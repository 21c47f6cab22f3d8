Buffer, limiter and driver in a chain at one corner, for the real-number model
* Run in a folder that holds header.spice, cells.spice and levels.spice, the
* dark levels that the receiver deck found.
* Each fixture has a deck of its own: with several fixtures in one circuit,
* every point of one fixture's sweep solved the others again, and the chain
* at its balance and the comparator at its threshold slowed every point.
.include header.spice
.include cells.spice
.include levels.spice

* SIGNAL PATH, LARGE SIGNAL
* The buffer, the limiter and the driver in a chain, driven about the TIA's
* dark output by a differential source that carries every stage into its
* limits.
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

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vdiff_b -0.4 0.4 10m
wrdata chain_dc.txt v(s2d_p_b) v(s2d_n_b) v(lim1_p_b) v(lim1_n_b) v(lim2_p_b) v(lim2_n_b)
+ v(lim3_p_b) v(lim3_n_b) v(lim_p_b) v(lim_n_b) v(outp_b) v(outn_b)
.endc
.end
