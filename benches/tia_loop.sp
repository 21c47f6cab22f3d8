TIA loop gain by Tian's injection, with and without the photodiode
.include spice/carlimo.spice

* The TIA feedback end (FB) is opened from IN by the probe below. The test
* controls sit low, as the sequencer's gated outputs do in mission mode.
xdut in fb in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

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
* FB is the loop's return side and IN its forward side.
vprobe in fb dc 0 ac 0
iprobe 0 in dc 0 ac 0

.control
set num_threads=1
op

* With the photodiode, then with its capacitance taken away
set index = 0
foreach capacitance 0.5p 1e-18
  alter cpd c=$capacitance
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1e6 100e9
  let tv = -v(fb)/v(in)
  set tv_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1e6 100e9
  let ti = i(vprobe)/(1 - i(vprobe))
  let tv = {$tv_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = 180/pi*cph(loop)
  alter iprobe acmag=0
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  * The unwrapped phase can start a turn away once the DC loop adds its own
  * low-frequency turn, so the margin takes the crossing's principal value.
  let principal = phase_cross - 360*floor((phase_cross + 180)/360)
  let margin = 180 + principal
  let f_ghz = f_cross/1e9
  set pm$index = $&margin
  set fc$index = $&f_ghz
  let next = $index + 1
  set index = $&next
end

let margins = vector(2)
let margins[0] = $pm0
let margins[1] = $pm1
let pm = vecmin(margins)
echo "pm_photodiode_deg = $pm0"
echo "crossover_photodiode_ghz = $fc0"
echo "pm_bare_deg = $pm1"
echo "crossover_bare_ghz = $fc1"
echo "phase_margin_deg = $&pm"
.endc
.end
