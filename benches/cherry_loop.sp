Limiter cell local loop gain by Tian's injection, each of the four cells
* The limiter's feedback pins are opened one cell at a time. Two matched TIAs
* drive the buffer, so the chain sits at its balanced operating point without
* the DC loop.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias vdd vbn vbp vdd 0 bias

* FRONT END
* The main TIA's input carries a 0.5 pF MIM, as the pair's dummy does.
xtia in_a in_a tia_a in_b tia_b vbp vdd 0 tia_pair
xcin_a in_a 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xs2d tia_b tia_a s2d_p s2d_n vdd 0 s2d

* LIMITER WITH OPEN FEEDBACK PINS
* Cell k drives op<k> and on<k>, and its feedback pins are fp<k> and fn<k>.
xlim s2d_p s2d_n op4 on4 op1 on1 op2 on2 op3 on3
+ fp1 fn1 fp2 fn2 fp3 fn3 fp4 fn4 vbn vdd 0 limiter

* DRIVER AND LOADS
xdrv op4 on4 outp outn vbn vdd 0 cml_driver
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

* PROBES
* Each cell's outputs are the return side and its feedback pins the forward
* side. The n-side sources are driven in antiphase for the differential loop.
vp1 fp1 op1 dc 0 ac 0
vn1 fn1 on1 dc 0 ac 0
ip1 0 fp1 dc 0 ac 0
in1 0 fn1 dc 0 ac 0
vp2 fp2 op2 dc 0 ac 0
vn2 fn2 on2 dc 0 ac 0
ip2 0 fp2 dc 0 ac 0
in2 0 fn2 dc 0 ac 0
vp3 fp3 op3 dc 0 ac 0
vn3 fn3 on3 dc 0 ac 0
ip3 0 fp3 dc 0 ac 0
in3 0 fn3 dc 0 ac 0
vp4 fp4 op4 dc 0 ac 0
vn4 fn4 on4 dc 0 ac 0
ip4 0 fp4 dc 0 ac 0
in4 0 fn4 dc 0 ac 0

.control
set num_threads=1
op
foreach k 1 2 3 4
  alter vp$k acmag=1
  alter vn$k acmag=1
  alter vn$k acphase=180
  ac dec 40 1e6 200e9
  let tv = -(v(op$k)-v(on$k))/(v(fp$k)-v(fn$k))
  set tv_plot = $curplot
  alter vp$k acmag=0
  alter vn$k acmag=0
  alter ip$k acmag=1
  alter in$k acmag=1
  alter in$k acphase=180
  ac dec 40 1e6 200e9
  let iret = i(vp$k)-i(vn$k)
  let ti = iret/(2 - iret)
  let tv = {$tv_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = 180/pi*cph(loop)
  alter ip$k acmag=0
  alter in$k acmag=0
  meas ac peak max loop_mag
  set peak$k = $&peak
  * A loop whose gain stays below unity has no crossover and cannot reach
  * -1, so its margin is taken as 180 degrees; the peak gain is printed too.
  set pm$k = 180
  if peak gt 1
    meas ac f_cross when loop_mag=1 fall=last
    meas ac phase_cross find loop_phase at=f_cross
    let margin = 180 + phase_cross
    set pm$k = $&margin
  end
end

let margins = vector(4)
let margins[0] = $pm1
let margins[1] = $pm2
let margins[2] = $pm3
let margins[3] = $pm4
let peaks = vector(4)
let peaks[0] = $peak1
let peaks[1] = $peak2
let peaks[2] = $peak3
let peaks[3] = $peak4
let pm = vecmin(margins)
let peak_max = vecmax(peaks)
echo "peak_loop_gain = $&peak_max"
echo "phase_margin_deg = $&pm"
.endc
.end
