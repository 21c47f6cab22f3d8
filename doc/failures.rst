Design failures
===============

Each entry is a failure that a simulation or a layout check showed while the
receiver was designed and drawn, with its cause and the fix that went in.
The entries up to the bias filters were found on the schematic netlists, the
later ones on the extracted blocks (capacitance only), all with the kit's
corner models.

Limiter second tail out of headroom
-----------------------------------

The first limiter cell used standard-threshold devices for the second pair,
3.2 kohm feedback and 4.2 kohm extra loads. At the slow corner the X nodes
sat at 0.84 V and the second tail node at 0.05 V, so the tail device was in
triode and the cell gain fell to 9 dB.

- Cause: with a large RF and RE, most of the input pair's current ran through
  RF and pulled X down, and a standard-threshold second pair needs 0.1 V more
  gate voltage than a low-threshold one.
- Fix: low-threshold devices for both pairs, and RE sized to carry two thirds
  of the input pair's current, so RF carries little DC. A later pass widened
  the second pair to 20 um and shortened RE, which raised the tail node at the
  slow corner from 0.25 V to 0.31 V (151 mV above V_dsat in the operating-point
  table).

Integrator pair out of saturation at slow_cold
----------------------------------------------

An NMOS integrator pair loaded by standard PMOS diodes left the pair with
about 35 mV of V_DS at slow_cold, because the limiter's output common mode
(1.44 V) less the pair's V_GS was level with the diode's drain.

- Cause: standard PMOS diodes at 1 uA need 1.2 to 1.3 V of V_SG.
- Fix: low-threshold PMOS diodes. The pair keeps at least 0.35 V of V_DS at
  every corner.

DC-loop offset from the output copies
-------------------------------------

The first integrator ran its pair at 1 uA in moderate inversion (W/L 2/16)
and divided the current by 300 with two minimum-width copies in series. Twelve
mismatch samples gave 11 mV sigma and 4 mV of systematic offset at the
limiter output.

- Cause: the copies' mismatch and drain-voltage error reach the input
  multiplied by the pair's I/gm, which is 143 mV in moderate inversion against
  about 40 mV in weak inversion.
- Fix: a weak-inversion pair (W/L 40/2), copies of twice the width at the same
  ratio, and a 128 um2 NMOS mirror. Sigma fell to 3 mV at the limiter output.

DC-loop systematic offset moving with the sink current
------------------------------------------------------

With the loop closed, the driver output offset was 1.9 mV in the dark and
5.5 mV at 0.61 mA average, at tt with no mismatch.

- Cause: the integrator output (ctl) moves from 0.66 V to 1.21 V between the
  two cases, and the NMOS output copy's drain followed it while its diode sat
  at 0.45 V.
- Fix: a cascode on the NMOS output copy, its gate on vbn. The shift between
  dark and full input fell below 0.5 mV at tt and 1.2 mV at slow_cold.

Slow poles in long integrator copies
------------------------------------

An attempt to cut the offset further with copies of six series devices (48 um
of channel) at 0.5 nA gave poles near 0.5 MHz, and the DC loop's phase margin
fell to -9 degrees at ff with high R and C.

- Cause: a weak-inversion device's own transit time grows with the square of
  its length, so long copies at nanoamperes are slow whatever their current.
- Fix: copies no longer than 16 um in total, the pair at 1 uA, and the offset
  budget met with width instead of length.

DC-loop crossover at ff with high R and C
-----------------------------------------

With the integrator sized for the four locked corners, the loop crossed over
at 0.84 MHz with 37 degrees of phase margin at ff, -40 C, 1.89 V with high R
and C, at 0.3 mA average.

- Cause: the limiter's gain is highest there (58 dB), the forward
  transimpedance reaches 1.5 Mohm, and the sink's transconductance peaks at
  0.3 mA.
- Fix: the copy ratio raised to 1:300, the ripple filter's pole moved up to
  4.3 MHz, and 230 ohm of degeneration in the sink, which flattens its
  transconductance at high current. The crossover there is now 0.59 MHz with
  57 degrees, and the case is kept as a row of the crossings configuration.

Positive feedback through the sink's bias at full input
-------------------------------------------------------

The first CI run failed ``crossing_cutoff`` with 11.5 MHz at ff, -40 C, 1.89 V
with high R and C, at 0.61 mA average. The TIA's transimpedance rose from
520 ohm to 1000 ohm between 10 and 100 MHz, and the DC loop's gain stayed near
0.5 across that band instead of falling.

- Cause: at 0.65 mA the sink runs near its 0.78 mA limit, so the limit device
  on vbn sets most of its current. The buffer's common-mode swing reaches the
  limiter's tails, their gate capacitance moves vbn, and vbn moved the sink at
  IN, a path around the loop that skips the integrator.
- Fix: the limit device and the pedestal take vbn and vbp through 100 kohm
  and 1 pF each, a 1.6 MHz pole. The loop's gain above 30 MHz fell below 0.01,
  the cutoff there is 0.40 MHz, and ``dc_loop_band_gain`` now guards the band
  at every corner.

DC loop past the integrator on the first drawn loop
---------------------------------------------------

With the first layout of the DC loop in the receiver, ``dc_loop`` at ff,
-40 C, 1.89 V with high R and C crossed over at 3.4 MHz with -53 degrees of
phase margin, and the loop's gain stayed near 0.1 from 30 MHz to 1 GHz
(0.0095 on the schematic). The cutoff there rose from 0.40 to 0.72 MHz.

- Cause: the ripple filter's outputs fp and fn carry the limiter's signal,
  and fn ran beside two bias nets. CF's bottom-plate riser ran 0.4 um from
  CPF's (vbp_quiet, the pedestal's filtered gate) and fn's track in channel F
  lay next to vbn's, which left 4.3 fF more on fn than on fp toward vbp_quiet
  and 7.6 fF more toward vbn. Through the pedestal the sink then followed the
  limiter directly, a path that skips the integrator and stays flat with
  frequency.
- Fix: a vdd shield between fp, fn and the bias tracks in channel F, vbn moved
  to the far side of channel U, CF placed lowest in the capacitor column with
  its stubs 2 um clear of the other risers, the filter's risers 3 um clear of
  the bias risers, and the two resistor banks 12 um apart. The imbalance
  toward vbp_quiet fell below 0.1 fF and toward vbn to 0.8 fF, and the same
  case gave 57.6 degrees and a band gain of 0.058 (``signoff sim``, extracted
  limiter and DC loop).

Integrator offset over its share on the drawn loop
--------------------------------------------------

The DC loop's own row, the integrator's input offset over 30 fixed-seed
samples at tt, gave 10.1 mV against its 9.3 mV share on the drawn loop
(sigma near 2 mV).

- Cause: the 1:300 copies (0.84 um by 8 um, two in series a side) run at a few
  nA in weak inversion, so each one's threshold mismatch of about 2 mV moves
  its current by about 6 %, which the pair refers to its input as about 2 mV.
- First fix: copies of 1.68 um by 16 um, four times the area at the same
  ratio. The worst sample fell to 4.1 mV, but ``crossing_dc_loop_stability``
  fell from 57.6 to 42.4 degrees at ff with high R and C. The node between
  the two series copies sees the upper copy's weak-inversion impedance (a few
  nA over n U_T) against the lower copy's gate capacitance, so its pole moves
  down with the copies' area at a fixed copy current and had come near the
  loop's 0.5 MHz crossover.
- Fix: copies of 1.19 um by 11.3 um, twice the first area. The worst of the
  30 samples is 4.9 mV, and the fast crossing keeps 48.6 degrees and a band
  gain of 0.081 (``signoff sim``, extracted limiter and DC loop). Offset and
  that pole trade against each other at a given integrator transconductance,
  so either further step needs a larger C_I with more copy current.

Drawn fingers against the schematic's multi-finger devices
----------------------------------------------------------

The extracted limiter gives 1.3 dB more gain than its schematic at every
corner (51.0 against 49.8 dB at slow) and 20 % less bandwidth (1399 against
1807 MHz at slow, from ``limiter_block``).

- Cause: the bandwidth falls with the drawn wiring's capacitance, half of it
  the coupling between the two sides of each differential node. The gain
  moves because the kit's models treat a schematic device of W = 12 um with
  nf = 4 differently from the four 3 um fingers that the layout extracts as
  separate devices. With 0.66 V on the gate and 0.6 V on the drain, at tt,
  the first carries 108 uA and the second 87 uA (ngspice on the kit's models
  alone, outside the project's benches).
- Fix: none needed for the limiter, whose rows are judged on the extracted
  netlist and hold with margin. The TIA pair, the buffer and the driver,
  drawn later, moved the same way (their block benches, schematic against
  extracted, at tt): the buffer's gain rose from 2.74 to 2.83 and its
  bandwidth fell from 10.9 to 7.9 GHz, the driver's swing rose from 307 to
  312 mVpp, and the TIA's bandwidth fell from 2121 to 2059 MHz with 12 fF
  more on IN.

Receiver transients slowed by the drawn unit arrays
---------------------------------------------------

With both blocks drawn, one production-test run took over 18 minutes against
2 minutes on the schematics, and a CI run would have taken well over its
30 minutes.

- Cause: the extraction keeps every unit of the limiter's tail arrays (640
  units of 2 um by 0.5 um) and of the sink's limit device (80 units) as its
  own device, where the schematic has one multiplied device each. A short
  transient on the receiver took 48 s against 5.6 s on the schematics, 40 s of
  it from the limiter.
- Fix: the receiver simulates the extracted netlist with each group of at
  least eight identical parallel units merged into one multiplied device
  (``make reduced``), with every capacitor kept. The same transient then took
  15 s and gave the same offset within 0.1 uV. The merged arrays share one
  mismatch draw, as the schematic's multiplied devices do. The kit scales a
  device's threshold mismatch with 1/sqrt(l w mult), so that one draw has the
  spread of the fingers together. The limiter's pairs (four fingers a side)
  and the integrator's copies keep a draw per finger. The TIAs' M1 (eight
  fingers each), the buffer's pair (eight a side) and the driver's pairs
  (twelve a side) are drawn later with eight or more fingers, so each side of
  them is merged too.

TIA loop margin read a turn away
--------------------------------

On the extracted core ``tia_loop`` printed 418 degrees at slow_cold.

- Cause: with the drawn DC loop, the unwrapped loop phase started one turn
  higher at 1 MHz, and the bench added 180 degrees to the phase at crossover
  as it stood.
- Fix: the bench takes the principal value of the phase at crossover.

Model bench: block fixtures driven by the receiver's AC
-------------------------------------------------------

The first model bench ran the receiver and every block fixture in one deck
and one AC analysis. At tt the TIA's open-loop gain read 463, against 4.0 at
slow in an earlier run with separate analyses.

- Cause: the fixtures took their dark levels from the receiver's nodes through
  behavioural sources, so the receiver's AC response (1 A of photocurrent)
  reached their inputs as well.
- Fix: the receiver runs alone (``benches/model/receiver.sp``), and its dark
  levels reach the block fixtures as parameters (``levels.spice``). The TIA's
  gain then read 4.16 at tt.

Model bench: DC sweeps beside a whole receiver
----------------------------------------------

With two receivers among the fixtures, a DC sweep of 81 points took more than
5 minutes at tt, where the same deck run by hand had taken 40 s.

- Cause: sign-off runs ngspice with the kit's HSPICE compatibility
  (``ngbehavior=hsa``). With it, every point of a sweep of that circuit
  started gmin stepping.
- Fix: no sweep runs with a whole receiver in the circuit. The large-signal
  fixtures (the buffer, limiter and driver in a chain, the closed TIA, the
  comparator) share one deck, and the DC loop's fixtures have their own,
  because their nanoampere currents slowed every other sweep about fourfold.
  The three decks take about a minute of ngspice at a corner.

Buffer outputs coupled and unequal
----------------------------------

The first drawing of the buffer gave 2.53 fF between s2d_p and s2d_n, and
10.0 fF against 9.1 fF to vss.

- Cause: the two output lines ran 1.16 um apart without a shield over 19 um,
  the two loads' heads sat side by side in the load row, one load's drops
  crossed the other's line, and the wide risers crossed the other drain's
  bar.
- Fix: a vss shield between the output lines, risers 0.4 um wide and 2.9 um
  apart, both lines taken from the outer segments, and MB's fingers and RB's
  segments on the outside, so the inner load's extra wiring balances the
  outer load's capacitance to the dummies. The outputs now have 1.76 fF
  between them and 12.2 against 12.1 fF each (extraction of the drawn
  buffer).

Driver output pair over its current density
-------------------------------------------

The first drawing of the driver's output pair had 1.5 um metal2 drain bars
and 0.23 um metal1 drain strips. With the output held at one level, as in
the production test, the strips would carry 3.1 mA/um and the bars
3.4 mA/um at 85 C, against 2.8 mA/um for both layers in the kit's
technology LEF.

- Cause: about 70 % of each drain strip's current runs along the strip to a
  bar at one end of the finger.
- Fix: 2.0 um bars, drain strips widened to 0.31 um and via arrays of 20 cuts
  at the risers. The layout note in the datasheet gives every wire's density.

Layout rule failures while drawing the signal path
--------------------------------------------------

Each was found by the first DRC run of its block, in Magic's and KLayout's
decks, and none reached a simulation.

- Buffer pair, metal1 spacing (met1.2, m1.2): the kit's via1 paints a metal1
  pad 0.36 um wide, and vias on neighbouring strips at 0.48 um pitch left
  0.12 um between pads. The outer strips now reach vss only through the
  dummy-gate straps, and every via row has a pitch of at least 0.96 um.
- TIA pair, the dummy's MIM (capm.11, capm.2b_a and metal3 area): the stack
  that takes dummy_in up to CD stood 0.4 um from the capacitor's bottom
  plate. It was moved 1.3 um further out and enlarged to 0.6 um.
- TIA pair, shared guard ring (m1.2): the generator's metal1 strips on the
  sides of the RF and RD rings end 0.05 um apart where the rings meet. A
  0.23 um metal1 strip now crosses the joint.
- Driver, guard-ring corners (ct.2, mcon.2, metal1 width): the generator puts
  ring contacts with metal1 on every side, and they collide where two such
  sides meet. Each ring now has metal1 on opposite sides only.
- Driver, gate pads that no strap reaches (metal1 area): 0.071 um2 against
  0.083 um2. Those pads grow outwards to 0.35 um.

Jitter at full input grown by the drawn chain
---------------------------------------------

At 1 mApp and slow_cold the jitter rose from 18.8 ps on the schematics to
30.2 ps with the limiter and the DC loop extracted, and to 34.0 ps with the
TIA pair, the buffer and the driver extracted too (``signoff sim`` of
``prbs_max``, against 19.7 ps on the schematics of the same commit). The row's
limit is 200 ps; the project's goal is 20 ps at every corner.

We saved every stage's outputs in the same run and took each stage's zero
crossings against the input's bit boundaries, rising and falling apart:

.. list-table::
   :header-rows: 1

   * - stage
     - rising later than falling, schematic / extracted (ps)
     - spread of each set, schematic / extracted (ps)
   * - TIA (dummy_out - tia_out)
     - 6.4 / 5.7
     - 1.2 / 1.9
   * - buffer
     - 8.2 / 10.7
     - 1.2 / 2.0
   * - limiter cell 1
     - 16.1 / 19.5
     - 1.3 / 3.1
   * - limiter cell 2
     - 8.5 / 7.3
     - 3.2 / 6.4
   * - limiter cell 3
     - 5.9 / 4.5
     - 5.2 / 10.4
   * - limiter cell 4
     - 10.4 / 14.8
     - 8.5 / 16.9
   * - OUTP - OUTN
     - 10.7 / 16.0
     - 9.0 / 17.9

- Cause: two parts. The pulse-width distortion starts at the front in both
  views. The buffer has no tail, so its square law makes the 1 mApp signal
  lopsided (its output averages -0.27 V over the pattern against about 0 V
  at balance), and the first limiter cell turns the lopsided edges into
  16 to 20 ps of distortion. The drawn chain then adds spread: every
  limiter cell's edges are slower with its wiring, so the intersymbol spread
  doubles from cell 2 on, and cell 4 restores less of the distortion. Most
  of the added load is the coupling between the two sides of each
  differential node (3.8 fF between each cell's X nodes and 2.9 fF between
  its outputs, from the limiter's extraction). In the same run with those
  couplings moved to vss, as shields would put them, the jitter fell from
  34.0 to 26.1 ps and the distortion at OUTP - OUTN from 16.0 to 10.0 ps.
- Fix: none yet. The couplings come from the limiter's pair and resistor
  wiring, so a shielded limiter layout would take about 8 ps off. The rest
  sits in the buffer's lopsided swing and the limiter's bandwidth, which are
  in the schematics as well (19.7 ps). The best figure stands at 34.0 ps,
  within the 200 ps limit and above the 20 ps goal.

Booster comparator threshold at cold
------------------------------------

The booster's first comparator drove its second stage through a
standard-threshold PMOS of 1 x 0.5 um against a 0.25 uA load. At 27 C the
booster switched at 37 mV of limiter output instead of the 25 mV set across
its sense resistor, and at -40 C at 113 mV (schematic, booster alone).

- Cause: the first stage's output can fall only to its tail node, about
  0.75 V, and a standard PMOS at -40 C needs more gate drive than that leaves.
  With a low-threshold PMOS the threshold fell to 10 mV at ff and 85 C
  instead, because that stage then carried more than its load at the pair's
  balance.
- Fix: a low-threshold second stage sized as the mirror (2 x 2 um) against a
  load the size of the tail, so it trips at the pair's balance. The threshold
  reads 21.8 to 30.7 mV over process and temperature, within 2 mV of the
  voltage across the sense resistor.

Booster limit cycle in the dark
-------------------------------

A booster that sourced 1 uA into C_I whenever the filtered limiter output
stood above 25 mV brought ctl from 0 V to the dark level in 17 us, then
kicked it again every 8 to 19 us for the whole 200 us run at tt, slow,
slow_cold and fast_high_rc (schematic, power-up with C_I discharged). Adding a
2.5 us arming time, and a weak down side, moved the limit cycle but kept it.

- Cause: the integrator's down path runs through the NMOS mirror at nd, whose
  128 um2 gates at a few nanoamperes settle in tens of microseconds. When the
  loop comes to balance from above, MNO keeps sinking its old current, and the
  limiter output rests near 35 mV for about 3 us at tt, and reaches 90 to
  120 mV at slow_cold, until nd has moved. In the dark that is beyond any threshold of a few duty
  points, so the booster fires on the loop's own tail.
- Fix: a lock. Either side's boost sets it, and it clears only after the
  filtered output has stayed inside both thresholds for about 5 us, so the
  booster acts once for each disturbance and never on the loop's settling
  tail. While the up side is locked its arming capacitor is held clear. The
  down side has its own lock, so after an up boost it may correct the
  overshoot once, and the integrator's up path, which has no slow node,
  finishes from below. While either side boosts, fp and fn are shorted, so
  the integrator idles instead of winding nd to one end.

Integrator mirror empty after power-up
--------------------------------------

With the lock in place, a real power-up (supply and bias ramped from 0 V)
still took 95 us at tt to settle, and 110 us at slow_low_rc, against 53 us
from an operating point with only ctl discharged.

- Cause: nd starts at 0 V with the supply. The pair's balanced copy, 2.75 nA,
  charges it (about 0.6 pF, from its charging rate) for 60 to 130 us, and until then the integrator has no
  down path, so ctl drifts up to 2.7 mV past balance.
- Fix: while the up side boosts, 19 nA from two long PMOS devices charges nd
  through two series switches. It overshoots nd's level by about 80 mV, which
  MND discharges in a few microseconds. The dark power-up settles within 19 to
  48 us at every corner and crossing.

Booster switch leaking into the integrator's mirror
---------------------------------------------------

The first nd precharge used a single minimum-length PMOS switch. At
fast_hot_low the dark output offset read 25 mV instead of 0.6 mV, and the
loop sat at the booster's threshold, firing every 20 us.

- Cause: with the switch off, its drain-induced leakage at ff and 85 C, a
  sizeable share of the mirror's 2.75 nA, flowed into nd, and MNO sank it from
  ctl as an offset.
- Fix: two 0.5 um switches in series, as in both output stacks.

Operating point failing at fast_hot_low with the booster
--------------------------------------------------------

With the booster in the netlist the operating point at fast_hot_low failed
gmin and source stepping, and the run went on from a wrong point (ctl at
0.06 V).

- Cause: the up side's arming node au had, while locked and not reset, no
  path to either rail, since the lock opened the switch in its charging path.
  A floating node behind logic gives Newton's method no unique solution.
- Fix: au keeps its charging source and is held clear while locked (two NMOS
  in series, the lock's and the boost's own), so a boost already running
  continues and au always has a path. A 100 Mohm test resistor on au alone had
  the same effect. The dark operating point now converges, through gmin
  stepping as before the booster, at the four corners and three crossings.

Lock set by the power-up ramp
-----------------------------

On the drawn DC loop at tt, a power-up in the dark never boosted: ctl crept
up at the integrator's rate for the whole 200 us run, with the lock node held
at 0.98 V from 0.6 us on.

- Cause: while the supply ramps through 0.9 to 1.1 V, the enable gates'
  outputs lag it, so the lock's pull-ups, PMOS devices gated by enub and endb,
  conduct for about 100 ns and leave the lock set before any boost. The
  schematic run had escaped by a narrow margin.
- Fix: each pull-up has a second PMOS in series, gated by that side's armed
  timer (aub or adb). A timer starts at 0 V and charges only while its
  comparator holds, so no glitch of the enables can set a lock. A PMOS fed
  from the timer node itself was tried first and lost the lock again at the
  end of each boost, when the timer clears a few gate delays before the
  enable falls.

Lock held while the light arrives
---------------------------------

With the light arriving 40 us after a dark power-up at tt (schematic), the up
side stayed locked for the whole 16 us that the transistor run lasted, and the
loop climbed at the integrator's 0.1 mV/us.

- Cause: the lock clears only after 5 us inside both thresholds. The loop was
  still settling from the power-up boost when the light came, so it never got
  there.
- Fix tried: a lock that clears on its own after about 24 us (let down at all
  times). It took the light 12 us later and boosted, but the operating point
  of the DC loop's block bench then failed to converge in 29 of 30 samples,
  and in 4 of 30 in the receiver's offset bench: with the lock always let
  down, the solver found the booster armed in its stepping states and could
  not leave them.
- Kept: the quiet lock. A change of input within the lock, which lasts until
  5 us after the loop is inside both thresholds (up to about 55 us after a
  dark power-up), is followed by the integrator alone. The datasheet gives
  this limit.

Operating point too loose for the offset
----------------------------------------

With the booster in, one of 30 samples of the receiver's offset bench read
28.6 mV at the output, against 4.8 mV from a standalone operating point of the
same sample. Over 4 us of transient it kept returning toward a few
millivolts.

- Cause: ngspice accepts a node voltage within 0.1 % of its value, 0.6 mV on
  ctl, and the loop's gain makes 0.1 mV on ctl worth about 25 mV at the output
  in the dark. Before the booster, gmin stepping happened to land closer.
- Fix: the benches that read the loop's balance (offset, the DC loop's block
  bench, the dark power-up and the booster's off current) solve to reltol
  1e-5. The sample then reads 4.8 mV with 0.04 mV of drift, and the 30
  samples 8.2 mV at most.
