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
* The loop's gain makes 0.1 mV on ctl worth tens of millivolts at the output,
* so the operating point is solved to about 10 uV, not to 0.1 %.
option reltol=1e-5
save outp outn

* Each case runs a transient from its operating point and reads the offset
* at its end, so an operating point that did not converge shows as drift.
set index = 0
foreach average 0 0.61m
  alter iph dc=$average
  tran 1n 300n
  let dout = v(outp)-v(outn)
  meas tran at_start find dout at=20n
  meas tran at_end avg dout from=250n to=300n
  let offset = 1e3*at_end
  let drift = 1e3*abs(at_end - at_start)
  set offset$index = $&offset
  set drift$index = $&drift
  let next = $index + 1
  set index = $&next
end

let cases = vector(2)
let cases[0] = abs($offset0)
let cases[1] = abs($offset1)
let drifts = vector(2)
let drifts[0] = $drift0
let drifts[1] = $drift1
let offset_mv = vecmax(cases)
let drift_mv = vecmax(drifts)
echo "offset_dark_mv = $offset0"
echo "offset_610ua_mv = $offset1"
echo "drift_mv = $&drift_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
