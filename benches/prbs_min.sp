Live traffic, one PRBS7 period at 1.25 Gb/s and 20 uApp into the receiver
.include spice/carlimo.spice
.include build/stimuli/prbs_min.sp

xdut in outp outn ibias tck trst_n tmode tpass tdone vdd 0 carlimo

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* TESTER PINS IDLE
* Mission mode: TCK idle, TRST_N released and TMODE low, so only the TMODE
* gates keep the test blocks off.
vtck tck_src 0 0
rtck tck_src tck 50
vtrst_n trst_n_src 0 {vdd}
rtrst_n trst_n_src trst_n 50
vtmode tmode_src 0 0
rtmode tmode_src tmode 50

* PHOTODIODE
* The current sits at the pattern's average until the lead-in, so the
* operating point puts the DC loop where continuous traffic holds it.
xphoto pd 0 photocurrent
cpd pd 0 0.5p
rpd pd in 20

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
save v(outp) v(outn)
tran 5p 110n
wrdata prbs.txt v(outp) v(outn)
.endc
.end
