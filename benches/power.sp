Supply power of the receiver in mission mode
.include spice/carlimo.spice

xdut in outp outn ibias tck trst_n tmode tpass tdone vdd 0 carlimo

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* TESTER PINS IDLE
vtck tck_src 0 0
rtck tck_src tck 50
vtrst_n trst_n_src 0 {vdd}
rtrst_n trst_n_src trst_n 50
vtmode tmode_src 0 0
rtmode tmode_src tmode 50

* PHOTODIODE
* The photocurrent returns through the photodiode's own bias, not VDD.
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
save vdd vdd#branch
tran 1n 200n
meas tran supply_a avg i(vdd) from=100n to=200n
let supply_ma = -1e3*supply_a
let power_mw = supply_ma*v(vdd)[0]
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
.endc
.end
