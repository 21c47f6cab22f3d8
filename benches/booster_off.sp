Acquisition booster's output current while off, at the dark operating point
.include spice/carlimo.spice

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

* OUTPUT STACKS
* Copies of the booster's two output stacks at their drawn sizes and junction
* areas, gated as the off state gates them (enub at VDD, end at 0) and biased
* from the receiver's own vbp and vbn. Their drains sit at ctl's dark level,
* copied by a buffer, so the copies leak what the stacks leak into C_I.
ectl ctl_copy 0 xdut.xdc.ctl 0 1
vup ctl_copy up_drain 0
vdown ctl_copy down_drain 0
xmui up1 xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmus1 up2 vdd up1 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmus2 up_drain vdd up2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmds2 down_drain 0 down2 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmds1 down2 0 down1 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdi3 down1 xdut.vbn down0 0 sky130_fd_pr__nfet_01v8 l=15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdi2 down0 xdut.vbn down00 0 sky130_fd_pr__nfet_01v8 l=15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdi1 down00 xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 l=15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
* The loop's gain makes 0.1 mV on ctl worth tens of millivolts at the output,
* so the operating point is solved to about 10 uV, not to 0.1 %.
option reltol=1e-5
op
* Current into ctl: positive raises it.
let up_pa = -1e12*i(vup)
let down_pa = -1e12*i(vdown)
let off_current_pa = abs(up_pa) + abs(down_pa)
let ctl_v = v(xdut.xdc.ctl)
echo "ctl_v = $&ctl_v"
echo "up_pa = $&up_pa"
echo "down_pa = $&down_pa"
echo "off_current_pa = $&off_current_pa"
.endc
.end
