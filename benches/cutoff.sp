Lower cutoff of the closed DC-cancellation loop at four input averages
.include spice/carlimo.spice

* The analog receiver without the sequencer, whose gated outputs sit low in
* mission mode: Icarus runs one analysis in an ngspice process, and this deck
* runs several.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PHOTODIODE
iph cathode anode dc 0 ac 1
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
set index = 0
set wr_singlescale
set wr_vecnames
foreach average 0 12u 0.3m 0.61m
  alter iph dc=$average
  op
  ac dec 40 100 1e9
  let gain = abs(v(outp)-v(outn))
  wrdata cutoff_{$average}.txt gain
  meas ac mid max gain from=10e6 to=100e6
  let edge = mid/sqrt(2)
  meas ac f_low when gain=$&edge rise=1
  let f_mhz = f_low/1e6
  set cut$index = $&f_mhz
  let next = $index + 1
  set index = $&next
end

let cutoffs = vector(4)
let cutoffs[0] = $cut0
let cutoffs[1] = $cut1
let cutoffs[2] = $cut2
let cutoffs[3] = $cut3
let f_low_mhz = vecmax(cutoffs)
echo "f_low_dark_mhz = $cut0"
echo "f_low_12ua_mhz = $cut1"
echo "f_low_300ua_mhz = $cut2"
echo "f_low_610ua_mhz = $cut3"
echo "f_low_mhz = $&f_low_mhz"
.endc
.end
