production test at wafer probe, receiver with the sequencer in d_cosim
.include spice/carlimo.spice

xdut in outp outn ibias tck trst_n tmode tpass tdone vdd 0 carlimo

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PROBE LOADS
* OUTP and OUTN are left open, as at wafer probe.
cin in 0 0.1p       $ pad and probe, no photodiode bonded
ctpass tpass 0 1p   $ tester input
ctdone tdone 0 1p   $ tester input

* TESTER
* TRST_N and TMODE change between TCK edges, so the start edge (110.5 ns) is
* not in doubt.
vtck tck_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rtck tck_src tck 50
vtrst_n trst_n_src 0 pwl(0 0 60n 0 61n {vdd})
rtrst_n trst_n_src trst_n 50
vtmode tmode_src 0 pwl(0 0 100n 0 101n {vdd})
rtmode tmode_src tmode 50

.control
* Icarus starts once in an ngspice process, so this deck runs one analysis.
set num_threads=1
save vdd outp outn tck trst_n tmode tpass tdone
save v(xdut.hold) v(xdut.inj_en) v(xdut.inj_pos) v(xdut.inj_big) v(xdut.cmp)
* The step caps the time step at 200 ps. The clock's and the bridges' edges
* are breakpoints, and at tt a 50 ps step read every level within 0.1 uV and
* TPASS's rise within 40 ps, in 2.3 times the run time.
tran 200p 1.5u
let half = v(vdd)[0] / 2
let dout = v(outp) - v(outn)

* START EDGE AND TCK PERIOD
meas tran t_trst_n when v(trst_n)=$&half rise=1
meas tran t_tmode when v(tmode)=$&half rise=1
let releases = vector(2)
let releases[0] = t_trst_n
let releases[1] = t_tmode
let t_ready = vecmax(releases)
meas tran t_start when v(tck)=$&half rise=1 from=$&t_ready
meas tran t_second when v(tck)=$&half rise=2 from=$&t_ready
let period = t_second - t_start

* PASS FLAG AT THE END OF THE RUN
meas tran v_tpass find v(tpass) at=1.49u
meas tran v_tdone find v(tdone) at=1.49u
let pass = (v_tpass gt half) and (v_tdone gt half)

* CYCLES, COUNTING THE START EDGE AS THE FIRST
meas tran t_pass when v(tpass)=$&half rise=1
let cycles = floor((t_pass - t_start) / period) + 1

* DRIVER OUTPUT AT EACH SAMPLING EDGE
* The sequencer reads the comparator at the edges that end cycles 12, 20, 28
* and 36, which are edges 16, 24, 32 and 40 counted from the start edge.
meas tran t_big_pos when v(tck)=$&half rise=16 from=$&t_ready
meas tran t_big_neg when v(tck)=$&half rise=24 from=$&t_ready
meas tran t_small_pos when v(tck)=$&half rise=32 from=$&t_ready
meas tran t_small_neg when v(tck)=$&half rise=40 from=$&t_ready
meas tran d_big_pos find dout at=$&t_big_pos
meas tran d_big_neg find dout at=$&t_big_neg
meas tran d_small_pos find dout at=$&t_small_pos
meas tran d_small_neg find dout at=$&t_small_neg

* VERDICT AND AGREEMENT
* margin is the smallest output in the expected direction, negative when a
* step reads the wrong way.
let steps = vector(4)
let steps[0] = d_big_pos
let steps[1] = -d_big_neg
let steps[2] = d_small_pos
let steps[3] = -d_small_neg
let margin = vecmin(steps)
let verdict = margin gt 0
let agree = pass eq verdict
let margin_mv = margin * 1e3

echo "pass = $&pass"
echo "cycles = $&cycles"
echo "agree = $&agree"
echo "margin_mv = $&margin_mv"

* DATASHEET WAVEFORM
* The run keeps about 10000 time points. They are resampled every 1 ns, which
* keeps the file near 200 kB at every corner and sample.
set transient = $curplot
setplot new
let time = vector(1501) * 1n
setscale time
let tck = interpolate({$transient}.v(tck))
let tmode = interpolate({$transient}.v(tmode))
let hold = interpolate({$transient}.v(xdut.hold))
let inj_en = interpolate({$transient}.v(xdut.inj_en))
let inj_pos = interpolate({$transient}.v(xdut.inj_pos))
let inj_big = interpolate({$transient}.v(xdut.inj_big))
let dout = interpolate({$transient}.dout)
let cmp = interpolate({$transient}.v(xdut.cmp))
let tpass = interpolate({$transient}.v(tpass))
let tdone = interpolate({$transient}.v(tdone))
set wr_singlescale
set wr_vecnames
set numdgt=4
wrdata prodtest.txt tck tmode hold inj_en inj_pos inj_big dout cmp tpass tdone
.endc
.end
