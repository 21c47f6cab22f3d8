Receiver at one corner, small signal, for the real-number model
* Run in a folder that holds header.spice (models and corner) and cells.spice
* (the leaf cells), with the project's spice folder linked beside them. The
* dark levels it writes set the sources of the block deck.
.include header.spice
.include cells.spice
.include spice/carlimo.spice

* RECEIVER, SMALL SIGNAL
* Mission mode at the dark operating point, as the limiter_ac bench runs it.
* Every block is loaded by the next, so the ratios of adjacent nodes give
* each block's own response.
xa in_a in_a in_a outp_a outn_a ibias_a 0 0 0 0 0 cmp_a vdd 0 carlimo_core
iref_a 0 ibias_a 50u
iph_a cathode_a anode_a dc 0 ac 1
cpd_a anode_a cathode_a 0.5p
rpd_a anode_a in_a 20
vcathode_a cathode_a 0 {vdd}
rload_a outp_a outn_a 100
cloadp_a outp_a 0 0.1p
cloadn_a outn_a 0 0.1p

vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* DARK OPERATING POINT
op
print vdd in_a outp_a outn_a xa.tia_out xa.dummy_out xa.lim_p xa.lim_n > op.txt

* RESPONSE OF EACH BLOCK
ac dec 40 1e6 20e9
wrdata receiver_ac.txt v(xa.tia_out) v(xa.dummy_out) v(xa.s2d_p) v(xa.s2d_n)
+ v(xa.lim1_p) v(xa.lim1_n) v(xa.lim2_p) v(xa.lim2_n) v(xa.lim3_p) v(xa.lim3_n)
+ v(xa.lim_p) v(xa.lim_n) v(outp_a) v(outn_a)
.endc
.end
