Design review
=============

The plan was reviewed twice before the circuits were drawn, each time by
reviewers who had only the specification and the plan. The first review
worked through ordinary operation, limits and mode changes, and the budgets.
The second worked through the DC levels, the loop's crossover over the
specification's ranges, and the corners that the plan left out. Every case
below held for the plan as it then stood. The table gives our fix and the run
that now covers it; rows of the sign-off configurations are named as they
appear there (``carlimo`` for the locked corners, ``crossings`` for the three
extra corners).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A proportional DC loop leaves the pair's steering voltage (54 to
       160 mV at tt, dark) at the output, and in traffic moves the duty
       cycle at 20 uApp to about 30 %.
     - high
     - The loop integrates: a weak-inversion pair with mirror copies charges
       C_I (25 pF) at the sink's gate, and the RC stays as a ripple filter.
     - ``output_offset`` (30 samples at tt); ``dc_loop_stability``;
       ``make settling``, a transistor run at 20 uApp from a wrong C_I
       (outside CI)
   * - 2
     - The lower cutoff, read at the lowest loop gain, reaches 1.4 MHz at tt
       and up to 2.8 MHz at fast at 0.3 to 0.6 mA average.
     - high
     - The cutoff bench reports the largest of four averages (0, 12 uA,
       0.3 mA, 0.61 mA), and the loop is sized at its highest gain.
     - ``lower_cutoff`` at every corner; ``crossing_cutoff``
   * - 3
     - A sink with no current limit can take all of M1's current at
       power-up at slow_cold and latch the loop.
     - high
     - The sink sits on an 80-unit device that caps it near 0.8 mA, below
       M1's 1.21 mA at slow_cold.
     - ``dc_loop_recovery``: dark start from C_I at the rail, slow_cold
   * - 4
     - With a 1 kohm RF, M1 keeps 10 % of its current in low bits at 1 mApp
       at slow_cold.
     - medium
     - RF near 0.55 kohm and a 0.5 mA PMOS helper beside RD.
     - ``tia_overload_share`` at every corner and ``crossing_tia_overload``;
       ``jitter_max_input``
   * - 5
     - The driver's offset, outside the loop, was not budgeted: one of 30
       samples above 15 mV is likely.
     - medium
     - Predriver pair of 21 um2 each and wide loads and terminations, for
       about 2 mV sigma from the driver.
     - ``output_offset``
   * - 6
     - The limiter's gain tracks res_high_po, so ss with low R loses about
       10 dB against the slow corner.
     - medium
     - The limiter is designed for 49 dB at the slow corner.
     - ``limiter_gain``; ``crossing_limiter_gain``
   * - 7
     - Sequencer flip-flops power up with the injector on in mission mode
       (TCK idle, TMODE low), which pulls 200 uA from IN.
     - medium
     - Every sequencer output is ANDed with the raw TMODE pin.
     - ``sequencer_idle_outputs`` (Icarus, random flip-flop states);
       ``sequencer_reset``
   * - 8
     - The noise budget left out the dummy TIA, which adds as much as the
       main one.
     - low
     - The budget counts both TIAs; the limit is far off either way.
     - ``input_noise`` (both TIAs in the bench); ``poly_resistor_noise``

The first review also read the offset row as judged at all four corners. The
sign-off tool runs a row with samples at the typical corner only, so the
offset bench runs its 30 samples at tt and no fix was made.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The integrator's output, taken at the pair's drain, cannot fall below
       the pair's sources (about 0.75 V), while the sink needs 0.5 to 0.6 V
       in the dark.
     - high
     - The pair drives PMOS copies and a cascoded NMOS mirror into a
       separate output node that swings from about 0.3 V. ctl sits at 0.61
       to 0.72 V in the dark over the corners.
     - ``mission_headroom``; ctl and the mirror's headroom in the
       operating-point tables
   * - 2
     - Fast transistors with high R and C raise the loop's forward gain, so
       the crossover nears the cutoff limit with about 40 degrees.
     - high
     - Confirmed on the first integrator (0.84 MHz, 37 degrees). The copy
       ratio went to 1:300, the ripple pole to 4.3 MHz and the sink got
       230 ohm of degeneration: 0.59 MHz and 57 degrees there now.
     - ``crossing_cutoff``, ``crossing_dc_loop_stability``
   * - 3
     - Four cells each lose about 2.5 dB from the slow corner to ss with low
       R, so a limiter designed for 38 dB at slow keeps 28 dB.
     - medium
     - Confirmed: the first-cut limiter lost 13.6 dB between the two. The
       limiter is designed for 49 dB at slow.
     - ``crossing_limiter_gain``, ``crossing_limiter_bandwidth``,
       ``crossing_eye_min_input``
   * - 4
     - ff, 85 C, 1.71 V was never run, though IN and the TIA output sit
       lowest there.
     - medium
     - The corner is run. IN sits at 0.78 V there, not 0.5 V, because the
       kit's thresholds are higher than the plan assumed, and the eye at
       1 mApp is open.
     - ``crossing_eye_max_input``, ``crossing_jitter_max_input``,
       ``crossing_tia_overload``; a column of the operating-point tables

Review of the first cut
-----------------------

The first cut was reviewed on its schematics before the limiter and the DC
loop were drawn. The table keeps the review's cases with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - vbp sits 4 % low at slow_cold, because the bias cell's NMOS into the
       PMOS diode sees V_DS = vbp (0.50 V) while its own diode sits at
       0.81 V.
     - low
     - Not mended. Every PMOS source is 4 % low there and no row fails; a
       cascoded reference would move vbn for every tail of the receiver.
       The case stays on the pending list.
     - ``bias_vbp_slow_cold`` in the pending list; the bias rows of the
       operating-point tables
   * - 2
     - The Cherry-Hooper loop bench prints 180 degrees where the loop gain
       never reaches unity, which hides how close the drawn cells come.
     - low
     - The 180 degrees stay, and the peak loop gain is a stretch row beside
       them at every corner and crossing.
     - ``cherry_hooper_peak_loop_gain``,
       ``crossing_cherry_hooper_peak_loop_gain``
   * - 3
     - The TIA loop, the Cherry-Hooper loop and the production test never ran
       at the crossings.
     - medium
     - Each block's shortest bench now runs at all three crossings: the two
       loops, the limiter's gain and bandwidth, the DC loop's margin and band
       gain, power, the systematic offset and the production test.
     - the ``crossing_*`` rows
   * - 4
     - The offset row mixes the drawn core's systematic offset with the
       random one.
     - medium
     - A row without mismatch at every corner and crossing, held to 3 mV so
       that 12 mV of the 15 mV limit stays for mismatch.
     - ``output_offset_systematic``,
       ``crossing_output_offset_systematic``
   * - 5
     - Nothing shows that the comparator's offset and the injector's current
       error leave the small step readable over mismatch.
     - medium
     - The production test runs on five fixed-seed samples at tt, whose pass
       flag and agreement must hold in every sample.
     - ``test_pass_mismatch``, ``test_agrees_mismatch``

Review of the drawn core
------------------------

The review of the receiver with the limiter and the DC loop drawn left three
cases, taken up when the TIA pair, the buffer and the driver were drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - At 1 mApp and slow_cold the jitter rose from 18.8 ps on the
       schematics to 30.2 ps with the limiter and the DC loop extracted, the
       rising crossings 13 ps later than the falling ones. The project's goal
       is 20 ps at every corner.
     - low
     - Traced stage by stage (design failures document, "Jitter at full
       input grown by the drawn chain"). The distortion starts in the
       buffer's lopsided swing and the first limiter cell, and the drawn
       limiter's coupling between the two sides of each differential node
       doubles the spread. Not mended: a shielded limiter layout would take
       about 8 ps off. The best figure is 34.0 ps with five blocks drawn.
     - ``jitter_max_input``
   * - 2
     - The DC loop's thinnest margin, 48.6 degrees at fast_high_rc with a
       band gain of 0.081, could move once the signal path is drawn.
     - medium
     - Run again at the three crossings with five blocks drawn: 50.0 degrees
       and 0.075 at fast_high_rc (at 0.3 mA average, 0.45 MHz crossover),
       62.7 degrees and 0.0036 at slow_low_rc, 61.9 degrees and 0.0039 at
       fast_hot_low. Raising fast_high_rc to 55 degrees needs the
       integrator's gain 1.3 times lower, which is C_I from 25 to about
       33 pF (about 4000 um2 more MIM in the DC loop, whose area is now
       36636 um2). The crossover there falls to 0.35 MHz and the loop slews
       1.3 times slower on C_I. 60 degrees needs 1.7 times (about 43 pF).
       These figures were read from that run's loop gain, taking a larger
       C_I to scale its magnitude and leave its phase near the crossover.
     - ``crossing_dc_loop_stability``, ``crossing_dc_loop_band_gain``
   * - 3
     - The README gave 1817 s as the CI time from a run that shared the
       machine.
     - low
     - The README names the final run of the drawn signal path, with what
       else ran beside it.
     - the README's CI time

Settling run
------------

The first finding's settling case ran once on transistors (``make settling``,
tt, schematic netlists of commit 813a86e, about 30 minutes of one core). The
stimulus held the photocurrent 3 uA above the pattern's average until the
lead-in, so the sink started 3 uA high, and then sent 60 periods of PRBS7 at
20 uApp (6.1 us).

- The duty cycle at the output read 48.72 % in the first period and 48.74 %
  in the last, against 50.39 % for the pattern: the error fell from -1.675 to
  -1.656 points.
- ctl fell at 0.017 mV/us throughout, in the direction that lowers the sink.
- With the sink's transconductance near 1 mS in the dark, the 3 uA error needs
  about 3 mV on ctl, so the duty cycle returns to 50 % with a time constant of
  about 0.2 ms. In traffic the limited output changes the loop's input only
  through edge timing, so the loop is far slower than its small-signal
  crossover (35 to 67 kHz at tt) suggests.

The run shows the loop correcting in the right direction at the expected rate,
not the full return to 50 %, which would take several milliseconds of
transistor simulation. The real-number model carries that record below.

Records on the model
--------------------

Two records are too long for the transistor benches and run on the
real-number model in Verilator, with the typical parameters of
``model/carlimo_params.sv`` (block simulations at tt on the extracted limiter
and DC loop). Both run the PRBS7 pattern at 1.25 Gb/s with 100 ps edges and a
10 dB extinction ratio, in mission mode.

``make model-settling`` repeats the transistor settling case for 2 ms: 20 uApp
with the sink started 3 uA above the input average.

- The duty cycle's error against the pattern went from -2.89 points in the
  first period to -0.38 points, and an exponential fits it with a time
  constant of 97 us (0.005 points rms off the fit).
- It stays within 0.1 points of its final value from 316 us on. The final
  value is 50.0 %, not the pattern's 50.39 %, because the loop settles where
  the limited output's mean is zero, and PRBS7 has 64 ones in 127 bits.
- At the end the sink draws 12.64 uA with ctl at 0.681 V, 0.34 uA above the
  input's 12.30 uA average. That excess is what holds the output at 50.0 %.
- Run time: 480 to 590 s of one core.

For the same 3 uA the model's first period starts further off than the
transistor run did (-2.89 against -1.68 points), so its duty cycle moves about
1.7 times as far for each microampere of sink error, and its time constant is
half the transistor estimate. The transistor run used the schematic netlists
of commit 813a86e, before the integrator's copies and the drawn blocks
changed, and was never carried to the end. The difference between the two
has not been traced further.

``make model-acquisition`` starts from power-up with C_I discharged (ctl at
0 V) and no light, and sends 1 mApp traffic from 20 us on. The figures below
are the record as first run, without the booster, and then with it (the
model of this design, run before the lock's quiet time became a fixed
constant; neither record re-arms the booster, so the lock does not enter
them).

- Without the booster, until the sink reached the zero level's current
  (111 uA), the input never fell below the slicing level and OUTP stayed
  high. ctl slewed at 0.19 mV/us, the output started toggling at 4.13 ms, and
  the eye was within 5 % of its final 293 mV from 4.17 ms on. The duty cycle
  came within 1 point of the pattern's at 10.44 ms, and then decayed with a
  time constant of 3.3 ms. Run time: about 1.5 hours of one core.
- With the booster, the eye is within 5 % of its final value 4.06 us after
  the light arrives. The duty cycle comes within 1 point of the pattern's at
  4.03 ms and then decays with a time constant of 3.53 ms, because the
  booster stops at its threshold, about 4 duty points, and the integrator
  does the rest. At 20.3 ms the sink draws 631 uA with ctl at 1.232 V. Run
  time: about an hour of one core.

``make model-settling`` with the booster: the booster never fires, and the
duty-cycle error goes from -3.01 to -0.375 points with a time constant of
92 us, within 0.1 point of its final value from 307 us on.

The tester's wait after power-up was 3.5 ms without the booster. With it, a
production test started 100 us after a power-up with C_I discharged passes on
the model at every corner (``model_test_after_power_up``), and the datasheet
gives 100 us as the wait.

Review of the whole-macro plan
------------------------------

The plan for the whole macro (the signal path drawn, an acquisition booster
in the DC loop, an RSSI output, a screening production test and one drawn
macro) was reviewed by reading and hand calculation against the
specification, the plan and the design as built, with no simulation. Each
case held for the plan as it then stood, and the plan was changed. The parts
that are built later name the work that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - A booster that acts only while the output is stuck turns off where the
       output starts to toggle. At tt and 1 mApp after power-up the model's
       acquisition record has 17 points of duty error at first toggling, and
       the slow loop then needs 1.2 ms or more (6.3 ms in the record) to
       reach a quarter of the peak-to-peak current, against 100 us.
     - high
     - The booster senses the limited output through a low-pass slower than
       any run of identical bits in traffic, acts down to a few duty points,
       and is off inside the dark loop's linear window.
     - ``acquisition_model`` on the model at every corner (power-up at
       1 mApp, dark to 20 uApp, dark to 1 mApp), ``dark_power_up`` on
       transistors at every corner and ``crossing_dark_power_up`` at each
       crossing, and one transistor run of traffic acquisition at tt
       (section "Acquisition booster").
   * - 10
     - The booster's off current adds straight to the integrator's 4 to
       7 nA. At 1 % of a 0.5 uA booster (5 nA) ctl cannot be held at slow,
       and 2.5 nA already needs 45 to 90 mV at OUTP - OUTN against the
       15 mV offset limit. The test's 160 ns holds at one rail would also
       fire it.
     - high
     - A hard-off output switch, gated off by HOLD, with at most 50 pA off
       current at fast_hot_low. The offset rows judge the loop with the
       booster in it.
     - ``booster_off_current`` at every corner and
       ``crossing_booster_off_current`` at fast_hot_low, and
       ``output_offset``, ``output_offset_systematic``, ``dcloop_offset``
       and ``dcloop_offset_corners`` with the booster in the drawn DC loop.
   * - 11
     - A full pedestal subtraction clips the RSSI dark output at zero. The
       nulling current has either sign (22 uA at 3 sigma), so half of the
       dies read zero in the dark, and the +200 uA test step then reads as
       low as 89 uA against 100 uA.
     - medium
     - Only part of the pedestal is subtracted, so the dark output stays
       positive on every die. The dark row is a range, 2 to 16 uA.
     - The RSSI output, not built yet: dark-output rows over 30 samples and
       at every corner, the gain row, and the production test's RSSI step on
       transistors over mismatch.
   * - 12
     - The CI-time budget took its baseline from another run, and a traffic
       acquisition row on transistors would take 8 to 16 hours of one core
       for each of its eight runs.
     - medium
     - The budget names each measured figure with the run that made it.
       Traffic acquisition becomes a model row, and transistors run only the
       dark power-up in CI, with one traffic run at tt as a make target.
     - The CI wall time in the README, with what else ran beside it;
       ``acquisition_model`` and ``dark_power_up``.
   * - 13
     - The macro was never drawn or checked as one piece. With the sequencer
       apart from the analog core, the joins, the tester pins and the
       sequencer's supplies fall outside every DRC and LVS run, and an open
       hold net would float the hold inverter and let ctl drift in mission
       mode while every block still passed.
     - medium
     - One top script places every drawn block and the sequencer's routed
       layout, wires them and puts every macro pin on the edge. DRC and LVS
       run on the whole macro against its netlist, with the sequencer's
       gate-level netlist over the kit's cells.
     - The drawn macro, not built yet: a whole-macro configuration of kind
       analog with DRC, LVS and one row on the extracted macro.

Acquisition booster
-------------------

The booster (``xschem/booster.sch``, inside the DC loop) answers findings 9
and 10. Two comparators watch the limiter output through filters of their
own (100 kohm each side with 1 pF across, 200 ns), with thresholds of +25 mV
and -25 mV set by 0.24 uA across one sense resistor each, about 4 duty points
of the limited swing. A comparator must stay tripped for an arming time
(a 0.5 pF capacitor charged by a long PMOS) before its side acts: the up side
then sources 1 uA into C_I, the down side sinks 47 nA. The output stacks have
two switches in series and are gated by HOLD. While either side acts, fp and
fn are shorted, so the integrator idles instead of winding its NMOS mirror
to one end, and while the up side acts a 19 nA branch charges that mirror's
node nd, which starts from 0 V at power-up. A lock, set by either boost once
its timer has armed and let down by 47 nA on 1 pF, keeps the up side from
arming again for about 24 us, and a second lock does the same for the down
side after a down boost. The failures met on the way (a comparator stage at
cold, limit cycles on the integrator's own settling tail, the empty mirror at
power-up, a leaking switch, a floating node that broke the operating point,
and a lock set by the enables' glitch while the supply ramps) are in the
design failures document.

Figures of the booster alone (schematic, with the receiver's bias cell, ctl
held at 0.66 V and nd at 0.38 V), at tt and over the four corners and the
three crossings. The thresholds are read on a ramp of 0.15 mV/us, the
currents from operating points (the up current at tt, slow, slow_cold, fast
and fast_hot_low only), the times from steps of 0.3 V.

=====================  ======  ==============  ====
figure                 tt      range           unit
=====================  ======  ==============  ====
up threshold           25.7    19.3 to 35.2    mV
down threshold         -25.7   -35.2 to -19.2  mV
up current             1.02    0.93 to 1.12    uA
down current           46.5    38.3 to 58.4    nA
arming time            2.6     1.7 to 3.8      us
lock hold              24.4    18.3 to 31.0    us
=====================  ======  ==============  ====

The thresholds follow the sense resistors (19.3 mV at slow_low_rc, 35.2 mV at
fast_high_rc), 3 to 6 duty points of the limited swing, and stay above the
integrator's offset (at most 7.3 mV in 30 samples on the drawn DC loop).

On the extracted core, a power-up in the dark with C_I discharged reaches
the dark operating point (ctl within 0.5 mV for good) in 29 to 45 us at the
four corners, the worst at slow (``dark_power_up``), with no ripple left on
ctl in the last 50 us of the 150 us run. The up side boosts once, overshoots
by about 6 mV, and the down side pulls it back once. The booster's two output
stacks, copied at their drawn sizes and junction areas and gated as the off
state gates them, leak 1.7 to 3.1 pA into C_I at the corners
(``booster_off_current``, against 50 pA). Recovery from C_I at the supply
rail takes 0.59 ms at slow_cold, where it took 6.5 ms with the integrator
alone. The offset rows hold with the booster in the netlist: 8.2 mV at the
output over 30 samples at tt (``output_offset``, 15 mV) and 1.9 mV without
mismatch (``output_offset_systematic``, 3 mV).

On the model, with each corner's booster figures from the extracted DC loop,
the live-traffic limits hold for good from 21 to 34 us after a power-up with
C_I discharged and 1 mApp at the input, and 5.6 to 13.9 us after a step from
the settled dark state to 20 uApp or to 1 mApp (``acquisition_model``, worst
33.9 us at slow). A production test started 100 us after a power-up with C_I
discharged passes at all four corners (``model_test_after_power_up``).

One transistor run of traffic acquisition (``make acquisition``, extracted
core at tt, the DC loop as committed in 5feea58, about 100 minutes of one core
beside other runs) powers up with C_I discharged and sends 1 mApp from 2 us
on. ctl climbs at 38 mV/us from 4 us, the output starts toggling about 24 us
after power-up, and the eye is 296 mV from 26 us on. The live-traffic limits
hold for good from 29.6 us after power-up, against 27.4 us on the model at
tt. The jitter then sits at 105 to 107 ps: the booster has stopped at its
threshold, and the last duty points are the integrator's, which the 50 us
run does not reach.

The lock has a window in which a new input is left to the integrator. After
a dark power-up the up boost overshoots and the dark loop rings back beyond a
threshold, so the lock sees its quiet time only once the loop has settled.
On the model at tt, light at 1 mApp that arrived 30, 40, 50 or 60 us after
the power-up was not acquired within 100 us, while light at 20 us or at
65 us was (9.9 us after the light). A lock that clears on its own after about
24 us removed the window: on the model with the schematic's block figures at
tt, light 20 to 65 us after power-up was acquired 8.9 to 32.5 us later, and
on transistors (schematic, tt) light at 40 us started a boost 12.5 us later.
With it, though, the DC loop's operating point stopped converging in the
offset benches, so the design keeps the quiet lock and the datasheet states
the window.
