Limiter cell local loop gain by Tian's injection, each of the four cells
* The limiter is built here from its four cells so that each cell's feedback
* pins can be opened. Two matched TIAs drive the buffer, so the chain sits at
* its balanced operating point without the DC loop.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias vdd vbn vbp vdd 0 bias

* FRONT END
xtia_a in_a in_a tia_a vbp vdd 0 tia
xtia_b in_b in_b tia_b vbp vdd 0 tia
xcin_a in_a 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcin_b in_b 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xs2d tia_b tia_a s2d_p s2d_n vdd 0 s2d

* LIMITER WITH OPEN FEEDBACK PINS
x1 s2d_p s2d_n o1p o1n f1p f1n vbn vdd 0 cherry_hooper
x2 o1p o1n o2p o2n f2p f2n vbn vdd 0 cherry_hooper
x3 o2p o2n o3p o3n f3p f3n vbn vdd 0 cherry_hooper
x4 o3p o3n o4p o4n f4p f4n vbn vdd 0 cherry_hooper
cw1 o1p 0 10f
cw2 o1n 0 10f
cw3 o2p 0 10f
cw4 o2n 0 10f
cw5 o3p 0 10f
cw6 o3n 0 10f
cw7 o4p 0 10f
cw8 o4n 0 10f

* DRIVER AND LOADS
xdrv o4p o4n outp outn vbn vdd 0 cml_driver
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

* PROBES
* Each cell's outputs are the return side and its feedback pins the forward side.
vp1 f1p o1p dc 0 ac 0
vn1 f1n o1n dc 0 ac 0
ip1 0 f1p dc 0 ac 0
in1 0 f1n dc 0 ac 0
vp2 f2p o2p dc 0 ac 0
vn2 f2n o2n dc 0 ac 0
ip2 0 f2p dc 0 ac 0
in2 0 f2n dc 0 ac 0
vp3 f3p o3p dc 0 ac 0
vn3 f3n o3n dc 0 ac 0
ip3 0 f3p dc 0 ac 0
in3 0 f3n dc 0 ac 0
vp4 f4p o4p dc 0 ac 0
vn4 f4n o4n dc 0 ac 0
ip4 0 f4p dc 0 ac 0
in4 0 f4n dc 0 ac 0

.control
set num_threads=1
op

* CELL 1
alter vp1 acmag=1
alter vn1 acmag=1
alter vn1 acphase=180
ac dec 40 1e6 200e9
let tv = -(v(o1p)-v(o1n))/(v(f1p)-v(f1n))
set tv_plot = $curplot
alter vp1 acmag=0
alter vn1 acmag=0
alter ip1 acmag=1
alter in1 acmag=1
alter in1 acphase=180
ac dec 40 1e6 200e9
let iret = i(vp1)-i(vn1)
let ti = iret/(2 - iret)
let tv = {$tv_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
alter ip1 acmag=0
alter in1 acmag=0
meas ac peak max loop_mag
set peak1 = $&peak
set pm1 = 180
if peak gt 1
  meas ac f_cross when loop_mag=1 fall=last
  meas ac phase_cross find loop_phase at=f_cross
  let margin = 180 + phase_cross
  set pm1 = $&margin
end

* CELL 2
alter vp2 acmag=1
alter vn2 acmag=1
alter vn2 acphase=180
ac dec 40 1e6 200e9
let tv = -(v(o2p)-v(o2n))/(v(f2p)-v(f2n))
set tv_plot = $curplot
alter vp2 acmag=0
alter vn2 acmag=0
alter ip2 acmag=1
alter in2 acmag=1
alter in2 acphase=180
ac dec 40 1e6 200e9
let iret = i(vp2)-i(vn2)
let ti = iret/(2 - iret)
let tv = {$tv_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
alter ip2 acmag=0
alter in2 acmag=0
meas ac peak max loop_mag
set peak2 = $&peak
set pm2 = 180
if peak gt 1
  meas ac f_cross when loop_mag=1 fall=last
  meas ac phase_cross find loop_phase at=f_cross
  let margin = 180 + phase_cross
  set pm2 = $&margin
end

* CELL 3
alter vp3 acmag=1
alter vn3 acmag=1
alter vn3 acphase=180
ac dec 40 1e6 200e9
let tv = -(v(o3p)-v(o3n))/(v(f3p)-v(f3n))
set tv_plot = $curplot
alter vp3 acmag=0
alter vn3 acmag=0
alter ip3 acmag=1
alter in3 acmag=1
alter in3 acphase=180
ac dec 40 1e6 200e9
let iret = i(vp3)-i(vn3)
let ti = iret/(2 - iret)
let tv = {$tv_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
alter ip3 acmag=0
alter in3 acmag=0
meas ac peak max loop_mag
set peak3 = $&peak
set pm3 = 180
if peak gt 1
  meas ac f_cross when loop_mag=1 fall=last
  meas ac phase_cross find loop_phase at=f_cross
  let margin = 180 + phase_cross
  set pm3 = $&margin
end

* CELL 4
alter vp4 acmag=1
alter vn4 acmag=1
alter vn4 acphase=180
ac dec 40 1e6 200e9
let tv = -(v(o4p)-v(o4n))/(v(f4p)-v(f4n))
set tv_plot = $curplot
alter vp4 acmag=0
alter vn4 acmag=0
alter ip4 acmag=1
alter in4 acmag=1
alter in4 acphase=180
ac dec 40 1e6 200e9
let iret = i(vp4)-i(vn4)
let ti = iret/(2 - iret)
let tv = {$tv_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
alter ip4 acmag=0
alter in4 acmag=0
meas ac peak max loop_mag
set peak4 = $&peak
set pm4 = 180
if peak gt 1
  meas ac f_cross when loop_mag=1 fall=last
  meas ac phase_cross find loop_phase at=f_cross
  let margin = 180 + phase_cross
  set pm4 = $&margin
end

* A loop whose gain stays below unity has no crossover and cannot reach -1,
* so its margin is taken as 180 degrees; the peak loop gain is printed beside it.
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
