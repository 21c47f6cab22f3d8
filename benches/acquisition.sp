Acquisition in live traffic after a power-up with C_I discharged, 1 mApp
.include spice/carlimo.spice
.include build/stimuli/acquisition.sp

* The analog receiver without the sequencer: the test controls sit low, as the
* sequencer's gated outputs do in mission mode.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
* Both rise from zero in 1 us, and the run starts from every node at 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref 0 ibias dc 50u pwl(0 0 1u 50u)

* PHOTODIODE
* Dark for 2 us, while the supply settles, then PRBS7 at 1 mApp.
xphoto pd 0 photocurrent
cpd pd 0 0.5p
rpd pd in 20

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn) v(xdut.xdc.ctl)
* Steps of up to 1 ns keep the dark part short. The bit edges and the
* output's transitions still take steps of a few picoseconds.
tran 1n 52.1u 0 1n uic
wrdata acquisition.txt v(outp) v(outn) v(xdut.xdc.ctl)
.endc
.end
