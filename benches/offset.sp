Residual output offset with the DC loop closed, dark and at 0.61 mA average
.include spice/carlimo.spice

* The analog receiver without the sequencer, whose gated outputs sit low in
* mission mode: Icarus runs one analysis in an ngspice process, and this deck
* runs several.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PHOTODIODE
iph cathode anode dc 0
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
save outp outn xdut.xdc.ctl

* Each case runs a transient from its operating point and reads the offset
* at its end, so an operating point that did not converge shows as drift.
* DARK
tran 1n 300n
let dout = v(outp)-v(outn)
meas tran dark_start find dout at=20n
meas tran dark_end avg dout from=250n to=300n
let dark_mv = 1e3*dark_end
let dark_drift_mv = 1e3*abs(dark_end - dark_start)
set dark_value = $&dark_mv
set dark_drift_value = $&dark_drift_mv

* 0.61 MA AVERAGE
alter iph dc=0.61m
tran 1n 300n
let dout = v(outp)-v(outn)
meas tran full_start find dout at=20n
meas tran full_end avg dout from=250n to=300n
let full_mv = 1e3*full_end
let full_drift_mv = 1e3*abs(full_end - full_start)

let cases = vector(2)
let cases[0] = abs($dark_value)
let cases[1] = abs(full_mv)
let offset_mv = vecmax(cases)
let drifts = vector(2)
let drifts[0] = $dark_drift_value
let drifts[1] = full_drift_mv
let drift_mv = vecmax(drifts)
echo "offset_dark_mv = $dark_value"
echo "offset_610ua_mv = $&full_mv"
echo "drift_mv = $&drift_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
