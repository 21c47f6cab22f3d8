DC-cancellation loop gain by Tian's injection at four input averages
.include spice/carlimo.spice

* SINK is opened from IN by the probe below. The test controls sit low, as the
* sequencer's gated outputs do in mission mode.
xdut in in sink outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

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

* PROBE
* SINK is the loop's return side and IN its forward side.
vprobe in sink dc 0 ac 0
iprobe 0 in dc 0 ac 0

.control
set num_threads=1
set index = 0
foreach average 0 12u 0.3m 0.61m
  alter iph dc=$average
  op
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 100 1e9
  let tv = -v(sink)/v(in)
  set tv_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 100 1e9
  let ti = i(vprobe)/(1 - i(vprobe))
  let tv = {$tv_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = 180/pi*cph(loop)
  alter iprobe acmag=0
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  * A path around the loop that skips the integrator shows as loop gain in
  * the signal band, where it bends the transimpedance instead of the cutoff.
  meas ac band_gain max loop_mag from=30e6 to=1e9
  let margin = 180 + phase_cross
  let f_mhz = f_cross/1e6
  set pm$index = $&margin
  set fc$index = $&f_mhz
  set band$index = $&band_gain
  let next = $index + 1
  set index = $&next
end

let margins = vector(4)
let margins[0] = $pm0
let margins[1] = $pm1
let margins[2] = $pm2
let margins[3] = $pm3
let crossovers = vector(4)
let crossovers[0] = $fc0
let crossovers[1] = $fc1
let crossovers[2] = $fc2
let crossovers[3] = $fc3
let band_gains = vector(4)
let band_gains[0] = $band0
let band_gains[1] = $band1
let band_gains[2] = $band2
let band_gains[3] = $band3
let pm = vecmin(margins)
let f_cross_max = vecmax(crossovers)
let band_gain_max = vecmax(band_gains)
echo "pm_dark_deg = $pm0"
echo "pm_12ua_deg = $pm1"
echo "pm_300ua_deg = $pm2"
echo "pm_610ua_deg = $pm3"
echo "crossover_max_mhz = $&f_cross_max"
echo "loop_gain_above_30mhz = $&band_gain_max"
echo "phase_margin_deg = $&pm"
.endc
.end
