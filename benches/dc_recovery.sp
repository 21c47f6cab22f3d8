DC-loop recovery from C_I at the supply rail, dark input
.include spice/carlimo.spice

* The analog receiver without the sequencer, whose gated outputs sit low in
* mission mode: Icarus runs one analysis in an ngspice process, and this deck
* runs several.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PHOTODIODE, DARK
iph cathode anode dc 0
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

* C_I starts at the rail, the worst start after a fault or a supply glitch.
.ic v(xdut.xdc.ctl)={vdd}

.control
set num_threads=1
save in outp outn xdut.xdc.ctl xdut.tia_out xdut.dummy_out

* DARK OPERATING POINT FOR REFERENCE
op
let ctl_dark = v(xdut.xdc.ctl)
set ctl_dark_value = $&ctl_dark
* RECOVERY
tran 100n 8m 0 2u
let ctl = v(xdut.xdc.ctl)
let tia_diff = v(xdut.tia_out)-v(xdut.dummy_out)
meas tran tia_diff_start find tia_diff at=1u
meas tran ctl_end find ctl at=8m
let band = $ctl_dark_value + 0.01
meas tran t_recover when ctl=$&band fall=1
let recovery_us = 1e6*t_recover
let ctl_error_mv = 1e3*abs(ctl_end - $ctl_dark_value)
let recovered = ctl_error_mv lt 5
echo "ctl_dark_v = $ctl_dark_value"
let tia_diff_start_mv = 1e3*tia_diff_start
echo "tia_diff_start_mv = $&tia_diff_start_mv"
echo "ctl_error_mv = $&ctl_error_mv"
echo "recovery_us = $&recovery_us"
echo "recovered = $&recovered"
.endc
.end
