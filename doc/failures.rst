Design failures
===============

Each entry is a failure that a simulation showed while the first cut was
designed, with its cause and the fix that went in. All runs were on the
schematic netlists with the kit's corner models.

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
