TIA operating point with 0.5 mA drawn from IN, M1's remaining share of its current
.include spice/carlimo.spice

* The DC loop is opened: SINK is held apart, so that the 0.5 mA draw stands
* in for the sink's excess over the photocurrent in a low bit at 1 mApp.
xdut in in sink outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core
vsink sink 0 0.8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* DRAW FROM IN
idraw in 0 dc 0

* M1 PROBE
* The drawn TIA's devices are renumbered, so M1's current is read from a
* replica of its eight fingers on the main TIA's ports.
.include benches/replicas.spice
xrm1 xdut.tia_out in 0 replica_n w=7.5 l=0.15 mult=8

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
op
let m1_quiet = @m.xrm1.xm.msky130_fd_pr__nfet_01v8[id]
set m1_quiet_value = $&m1_quiet
let in_quiet = v(in)
set in_quiet_value = $&in_quiet
alter idraw dc=0.5m
op
let m1_drawn = @m.xrm1.xm.msky130_fd_pr__nfet_01v8[id]
let m1_share = m1_drawn/$m1_quiet_value
let m1_quiet_ma = 1e3*$m1_quiet_value
let m1_drawn_ma = 1e3*m1_drawn
let tia_out_v = v(xdut.tia_out)
echo "in_quiet_v = $in_quiet_value"
echo "m1_quiet_ma = $&m1_quiet_ma"
echo "m1_drawn_ma = $&m1_drawn_ma"
echo "tia_out_drawn_v = $&tia_out_v"
echo "m1_share = $&m1_share"
.endc
.end
