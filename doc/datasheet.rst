Carlimo datasheet
=================

Carlimo is the optical receiver front end of a 1.25 Gb/s fibre link in
SKY130, delivered as a hard macro. It takes 20 uA to 1 mA peak-to-peak of
photodiode current at IN and drives a limited NRZ signal of about 300 mV
peak-to-peak differential, back-terminated in 50 ohm, on OUTP and OUTN. A
DC-cancellation loop removes the average photocurrent at IN, so the limited
output keeps its duty cycle over the whole input range. A production-test
mode, clocked by the wafer-probe tester at 50 MHz, checks the whole chain with
no light: a sequencer freezes the loop, steps a current injector at IN and
reads the driver output through a static comparator.

The signal path is a shunt-feedback TIA with a matched dummy, a
resistor-loaded buffer that makes the signal differential, four modified
Cherry-Hooper limiter cells and a CML driver. The TIA pair, the buffer, the
limiter, the DC loop and the driver are drawn and signed off as blocks. The
bias, the injector and the comparator are schematics with estimated wire
loads, as are the routes between the blocks, and the sequencer is routed
through the stock OpenROAD flow on sky130_fd_sc_hd.

.. image:: img/schematic_cherry_hooper.png

Each limiter cell is a modified Cherry-Hooper stage, shown above as drawn in
its xschem schematic. REA and REB take two thirds of the input pair's
current, so the feedback resistors RFA and RFB carry little DC and the second
pair keeps its tail headroom.

Pins
----

============  =========  ====================================================================
pin           direction  description
============  =========  ====================================================================
IN            input      photodiode anode; photocurrent flows into the pin
OUTP, OUTN    output     CML data, 50 ohm back-terminated; OUTP is high while light is received
IBIAS         input      50 uA reference current sourced into the pin
TCK           input      tester clock, 50 MHz, idle in mission mode
TRST_N        input      reset of the sequencer, asserted low asynchronously
TMODE         input      test-mode request, static during a test; low in mission mode
TPASS, TDONE  output     pass flag and end of the test sequence
VDD, VSS      supply     one supply for the analog chain and the sequencer
============  =========  ====================================================================

Operating conditions
--------------------

======================================  ===================================  ======
condition                               value                                unit
======================================  ===================================  ======
supply VDD - VSS                        1.71 to 1.89                         V
junction temperature                    -40 to 85                            C
reference current IBIAS                 50                                   uA
data rate                               1.25                                 Gb/s
input current, peak to peak             20 to 1000, 10 dB extinction ratio   uA
photodiode                              0.5 pF with 20 ohm in series         
output load                             100 ohm differential, 0.1 pF a side  
tester clock TCK                        50                                   MHz
======================================  ===================================  ======

The corners are tt (1.80 V, 27 C), slow (ss, 1.71 V, 85 C, high R and C),
slow_cold (ss, 1.71 V, -40 C, high R and C) and fast (ff, 1.89 V, -40 C, low R
and C). The crossings are fast_high_rc (ff, 1.89 V, -40 C, high R and C),
slow_low_rc (ss, 1.71 V, 85 C, low R and C) and fast_hot_low (ff, 1.71 V,
85 C, low R and C).

Electrical characteristics
--------------------------

Every transistor figure below is from the receiver with the TIA pair, the
buffer, the limiter, the DC loop and the driver extracted from their layouts
(capacitance only), and the bias, the injector, the comparator and the routes
between the blocks as schematics with their estimated wire loads ("extracted
core"). The model's
figures are from the real-number model with the parameters of the same
corner's block simulations. Jitter is deterministic jitter over one PRBS7
period, since devices are silent in transient, and noise is an estimate from
``.noise``. The Results document has every row at every corner and crossing,
with the schematic run beside it.

.. include:: datasheet_electrical.rst

Start-up and settling
---------------------

The DC loop's integrator slews at about 0.2 mV/us, so on its own it would
need milliseconds to take a new average. An acquisition booster beside it
watches the limited output through its own 200 ns filter. Once that average
has stood beyond +25 mV (about 4 duty points) for its arming time of 2 to
4 us, the booster sources 1 uA into C_I; beyond -25 mV it sinks 47 nA. While
it acts, the integrator's inputs are shorted so that the integrator idles,
and the boost stops as soon as the average is back inside. A lock then keeps
the booster from arming again until the output has stayed inside both
thresholds for about 7 us, so it acts once for each change of input and
never on the loop's own settling. HOLD gates it off, and its output devices
leak at most a few picoamperes into C_I while it is off.

After a power-up in the dark with C_I discharged and a 1 us supply ramp, the
loop reaches its dark operating point within 29 to 52 us on the extracted core
at the four corners and three crossings (``dark_power_up``); a slower ramp can
take longer. On the model with each corner's booster figures, the
live-traffic limits hold from 21 to 34 us after a power-up with 1 mApp at
the input, and 6 to 14 us after a step from dark to 20 uApp or to 1 mApp
(``acquisition_model``). The booster stops at its threshold, so the last few
duty points are left to the integrator: at 20 uApp a duty-cycle error decays
with a time constant near 0.1 ms (``make model-settling``), and at 1 mApp
within milliseconds. The loop settles at 50.0 %, where the limited output's
mean is zero. On transistors, recovery from C_I at the supply rail takes
about 0.6 ms at slow_cold, where the down side walks ctl down at 1.7 mV/us.

A change of input that arrives while the lock is set is left to the
integrator. After a dark power-up the lock clears only once the loop has
settled, so light that arrives between about 27 and 62 us after the supply
comes up takes milliseconds to be acquired (model, tt). Light present at
power-up, or arriving after that window, is acquired within the times above.

Production test
---------------

The tester holds TRST_N low, raises it, and then raises TMODE. The first TCK
edge at which both are high starts the count, and the sequence below begins
two edges later. TPASS and TDONE rise after the 40th edge from the start and
stay high until TMODE falls.

==========  ====  ========  =======================  ================================
cycles      hold  inj_en    injector                 comparator read at the last edge
==========  ====  ========  =======================  ================================
0 to 3      0     0         off                      none, the comparator powers up
4           1     1         -5 uA                    none, the loop is frozen
5 to 12     1     1         +200 uA                  1
13 to 20    1     1         -200 uA                  0
21 to 28    1     1         +5 uA                    1
29 to 36    1     1         -5 uA                    0
37          0     0         off                      TPASS and TDONE rise
==========  ====  ========  =======================  ================================

The DC loop must be at its dark level before the test starts. The tester
waits 100 us after the supply comes up before it raises TMODE: on the model
with each corner's block figures, a test started 100 us after a power-up with
C_I discharged passes (``model_test_after_power_up``).

The injector is enabled in the hold cycle, a cycle before its first step, so
the kick on the bias line that its switch-on gives has settled before the
first step begins. A 5 uA step gives about 0.3 V before limiting, so a dead
stage reads as two equal values and clears TPASS. The test does not screen the
hold: a die whose hold never engages still passes.

Real-number model
-----------------

The model (``model/``) is a SystemVerilog description of the whole macro with
the same pins, for the chip's simulations. IN, OUTP, OUTN, IBIAS, VDD and VSS
are ``real`` ports in amperes and volts, and the test pins are logic. Every
analog state steps on a fixed 5 ps tick, and the sequencer is its own RTL.

=====================  ===================================================================
block                  equations
=====================  ===================================================================
TIA                    input node (C_PD + C_IN) and core amplifier (A0, one pole) closed by RF, output clipped
buffer, limiter cells  a gain, a tanh limit and one pole each
driver                 the same, with the output common mode below VDD
DC loop                ripple filter, integrator of Gm over C_I with a tanh limit and hold, booster (own filter, two thresholds, arming times, up and down currents, locks), sink current tabulated against the control voltage
injector               +-200 uA and +-5 uA at IN
comparator             sign of OUTP - OUTN against its offset
=====================  ===================================================================

Its parameters come from block simulations at each corner (``model`` bench,
``scripts/model_bench.py``), which the sign-off run repeats at every corner,
and the committed set in ``model/carlimo_params.sv`` is the typical one
(``make model-params``). The model is characterised at IBIAS = 50 uA and a
supply of 1.71 V to 1.89 V only. It holds its dark state with IBIAS below
half its value or the supply below 1 V, and then OUTP and OUTN sit at VDD. It
has no noise, no supply rejection and no leakage on the held control node.

Sequencer
---------

The sequencer is synthesised and routed by the stock OpenROAD flow on
sky130_fd_sc_hd (``make seq-flow``) at TCK = 50 MHz, with 5 % derates on cells
and nets. The kit has no Liberty at the macro's supply limits, so the slow
corner takes the view at 1.60 V and -40 C with the maximum RC, and the fast
corner the view at 1.95 V and -40 C with the minimum RC. The figures come
from the CI run of commit 68fc554.

=================================  =====  =====  ====
figure                             slow   fast   unit
=================================  =====  =====  ====
worst setup slack                  4.24   5.40   ns
worst hold slack                   0.652  0.159  ns
detailed-routing violations        0             
=================================  =====  =====  ====

The worst setup path runs from the raw TMODE pin through the output gating to
TPASS and TDONE, within a bound of one period. Its self-checking bench around
the model (``make seq-bench``) checks every output at every cycle, the reading
edges, the flag against the driver output, mission mode, and restarts, in
Icarus and Verilator with no failure.

Curves
------

.. image:: img/eye_min_tt.png
.. image:: img/eye_max_tt.png
.. image:: img/transimpedance.png
.. image:: img/limiter_response.png
.. image:: img/input_noise.png
.. image:: img/dc_loop_cutoff.png
.. image:: img/acquisition.png
.. image:: img/prodtest.png

Layout
------

==========  ==========================  ===============================================
block       size                        view
==========  ==========================  ===============================================
TIA pair    42.4 x 61.7 um (2616 um2)   Magic script, DRC and LVS clean, extracted
buffer      25.0 x 25.6 um (640 um2)    Magic script, DRC and LVS clean, extracted
limiter     158 x 55 um (8744 um2)      Magic script, DRC and LVS clean, extracted
DC loop     182 x 202 um (36636 um2)    Magic script, DRC and LVS clean, extracted
driver      172.5 x 52.0 um (8970 um2)  Magic script, DRC and LVS clean, extracted
sequencer   63.3 x 63.3 um die          OpenROAD flow, 18 flip-flops, routed with no violation
==========  ==========================  ===============================================

The TIA pair holds both TIAs. M1 of the two is one row of sixteen 7.5 um
fingers with a dummy at each end, in drain-sharing pairs in the order
A B B A B A A B, and RF and RD of the two are interleaved segments. IN and
the dummy's input are strapped and routed alike, and the dummy's 0.5 pF MIM
stands beside its input. The extraction puts 8.0 fF of wiring on IN and
3.6 fF on fb, which the receiver ties to IN, and the block bench reads 87 fF
on IN and fb together at tt, of at most 150 fF (``tia_pair_block``). The
extraction also gives the MIM's own plates about 25 fF more on the dummy's
input than the kit's device model carries, so the dummy input sees about 5 %
more capacitance than IN does from the photodiode.

.. image:: img/layout_tia_pair.png
.. image:: img/layout_s2d.png
.. image:: img/layout_limiter.png
.. image:: img/layout_dcloop.png
.. image:: img/layout_cml_driver.png
.. image:: img/layout_sequencer.png

Driver current density
----------------------

signoff does not check current density, so the driver's wires were sized by
hand against the kit's limits at 85 C. The currents are the slow corner's
(85 C), from the driver's schematic, and the extracted levels agree within
1 %. "Average" is data-balanced, 3.09 mA a side. "Held" is one output held at
one level, as in a test step, with 4.50 mA in the on side's termination and
6.15 mA in its drain.

======================================  ==============  ==============  ======================
wire                                    average         held            limit
======================================  ==============  ==============  ======================
terminations, poly, 45.8 um a side      67 uA/um        98 uA/um        500 uA/um (a)
predriver loads, poly, 11.5 um          67 uA/um        134 uA/um       500 uA/um (a)
resistor stubs, metal2, 1.1 um          0.35 mA/um      0.51 mA/um      2.8 mA/um (b)
output buses, metal3, 1.8 um            0.9 mA/um       2.5 mA/um       6.8 mA/um (b)
drain risers, metal4, 2.0 um            1.5 mA/um       3.1 mA/um       6.8 mA/um (b)
drain bars, metal2, 2.0 um              1.0 mA/um       2.05 mA/um      2.8 mA/um (b)
drain strips, metal1, 0.31 um           1.2 mA/um       2.3 mA/um       2.8 mA/um (b)
via2 and via3 at the risers, 20 cuts    0.15 mA a cut   0.31 mA a cut   0.48 mA a cut (b)
drain strips, via1, 5 cuts              0.10 mA a cut   0.21 mA a cut   0.29 mA a cut (b)
tail riser, metal3                      3.1 mA/um       3.1 mA/um       6.8 mA/um (b)
vdd and vss rails, metal3, 4 um         1.9 mA/um       1.9 mA/um       6.8 mA/um (b)
======================================  ==============  ==============  ======================

- (a) The SkyWater SKY130 PDK documentation, section "Device Details", P+
  poly precision resistors, operating ranges where the SPICE models are
  valid. The same section prefers at most 100 uA/um, which the predriver
  loads pass only on average.
- (b) The average DC current density (``DCCURRENTDENSITY AVERAGE``, at a
  junction temperature of 90 C) of each layer in the technology LEF of the
  kit's sky130_fd_sc_hd library.
