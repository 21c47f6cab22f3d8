# Carlimo

Carlimo is a 1.25 Gb/s optical receiver front end in SKY130, built as a hard macro for a fibre-link transceiver. It takes 20 uA to 1 mA peak-to-peak of photodiode current and drives a limited NRZ signal of about 300 mVpp differential, back-terminated in 50 ohm, to the clock-and-data-recovery block. It runs from one 1.71 V to 1.89 V supply over -40 C to 85 C. A test mode lets a wafer-probe tester check the whole chain at 50 MHz with no light.

A shunt-feedback TIA turns the photocurrent into a voltage, and a matched dummy TIA gives the reference side. A resistor-loaded buffer makes the pair differential, four modified Cherry-Hooper cells limit it, and a CML driver sends it off the macro. The Cherry-Hooper cells carry an extra load on the input pair's drains, which takes two thirds of that pair's current, so the feedback resistor around the second pair carries little DC and the gain no longer costs headroom. A DC-cancellation loop senses the limiter output through an RC low-pass, integrates it on 25 pF and sinks the average photocurrent at IN through a current-limited device. An acquisition booster beside the integrator sources 1 uA into the 25 pF once the limited output's filtered average has stood above 25 mV for 2.5 us (and sinks 47 nA below -25 mV), so the loop takes a new average in tens of microseconds where the integrator alone needs milliseconds. A sequencer, clocked by the tester, freezes the loop, steps a current injector at IN and reads the driver output through a static comparator.

```
             IN  +-----------+
 photodiode --+->| TIA main  |--+   +-----+   +----+----+----+----+   +------------+
 0.5 pF, 20 R |  +-----------+  +-->| S2D |-->| L1 | L2 | L3 | L4 |-+-| CML driver |--> OUTP/OUTN
              |  +-----------+  |   +-----+   +----+----+----+----+ | +------------+  100 ohm diff
              |  | TIA dummy |--+                                   |       |
              |  +-----------+                                      |  +----------+
              |<-- sink <-- integrator, booster (C_I) <-- RC <-------+  | test_cmp |--> CMP
              |<-- injector <-- sequencer (TCK 50 MHz) <---------------+----------+
```

![Cherry-Hooper limiter cell](doc/img/schematic_cherry_hooper.png)

One limiter cell as drawn in xschem. REA and REB are the extra loads that take two thirds of the input pair's current, and RFA and RFB are the feedback resistors, which end on fbp and fbn so that the receiver top ties them to the cell's outputs and a loop-gain probe can open them.

## Results

The TIA pair (main and dummy TIA in one cell), the buffer, the limiter, the DC loop and the driver are drawn by Magic scripts under layout/ and signed off as blocks: DRC clean in KLayout and Magic, LVS-matched in netgen, and extracted with capacitance only. Every row of the specification runs on the receiver with those five blocks extracted. The bias, the injector and the comparator are schematics, and the routes between the blocks keep their estimated wire loads. The table gives the worst figure over the corners, with its corner, from two runs of commit 68fc554: the CI run on a clean clone (extracted), which ended in SIGNOFF PASS for all seven configurations, and `make schematic-results` (every block on its schematic). The Results document under doc/ has every row at every corner and crossing, and the datasheet has each figure's minimum, typical and maximum.

| figure | limit | schematic | extracted |
|---|---|---|---|
| live traffic, 20 uApp: eye (function_typical at tt) | at least 200 mV | 294 mV, tt | 297 mV, tt |
| live traffic, 20 uApp: eye | at least 200 mV | 275 mV, fast | 278 mV, fast |
| live traffic, 20 uApp: jitter | at most 200 ps | 5.3 ps, slow_cold | 9.4 ps, slow_cold |
| live traffic, 1 mApp: eye | at least 200 mV | 275 mV, fast | 278 mV, fast |
| live traffic, 1 mApp: jitter | at most 200 ps | 19.7 ps, slow_cold | 34.0 ps, slow_cold |
| limiter gain, loaded by the driver | at least 30 dB | 49.8 dB, slow | 50.9 dB, slow |
| limiter bandwidth | at least 800 MHz (stretch 1100 MHz) | 1779 MHz, slow | 1352 MHz, slow |
| input-referred noise, 1 MHz to 875 MHz | at most 1.4 uA rms | 0.50 uA rms, slow | 0.51 uA rms, slow |
| output offset, loop closed, 30 samples | at most 15 mV | 8.9 mV, tt | 9.0 mV, tt |
| output offset with no mismatch (project row) | at most 3 mV | 1.7 mV, slow | 1.8 mV, slow |
| lower cutoff, largest of four averages | at most 1 MHz | 0.19 MHz, slow_cold | 0.19 MHz, slow_cold |
| power, test mode off | at most 47 mW | 33.1 mW, tt | 33.3 mW, tt |
| production test: pass, cycles, agreement | 1, at most 64, 1 | 1, 40, 1 at every corner | 1, 40, 1 at every corner |
| production test over mismatch, 5 samples (project row) | pass and agree in each | all pass, tt | all pass, tt |
| TIA loop phase margin | at least 45 deg | 60 deg, slow_cold | 60 deg, slow_cold |
| Cherry-Hooper local loop | at least 45 deg | no unity crossing (peak loop gain 0.77), slow_cold | no unity crossing (peak 0.78), slow_cold |
| DC-loop phase margin | at least 45 deg | 64.9 deg, slow | 63.0 deg, slow_cold |
| DC-loop gain above 30 MHz (project row) | at most 0.1 | 0.003, slow | 0.060, slow_cold |
| smallest saturation headroom, dark (project row) | at least 50 mV | not run | 145 mV, slow |
| sequencer reset: unknown outputs | 0 | 0, Icarus | 0, Icarus |
| model against the transistors, 30 to 300 MHz | at most 1 dB | 0.28 dB, slow_cold | 0.47 dB, slow |
| model eye at 1.25 Gb/s (project row) | at least 200 mV | 274 mV, fast | 277 mV, fast |
| model jitter at 2.5 Gb/s | at most 0.3 UI (stretch) | 0.024 UI, slow | 0.023 UI, slow |
| sequencer bench around the model, Icarus and Verilator | 0 failures | - | 0 |
| sequencer routed: setup and hold slack, slow corner | at least 0 ns | - | 4.24 ns and 0.65 ns |
| sequencer routed: setup and hold slack, fast corner | at least 0 ns | - | 5.40 ns and 0.16 ns |
| sequencer routed: detailed-routing violations | 0 | - | 0 |
| DC-loop phase margin at ff, high R and C, -40 C | at least 45 deg | 53.3 deg, fast_high_rc | 50.0 deg, fast_high_rc |
| limiter gain over the three crossings | at least 30 dB | 35.6 dB, fast_hot_low | 36.8 dB, fast_hot_low |
| eye at 20 uApp, ss, low R and C, 85 C | at least 200 mV | 250 mV, slow_low_rc | 254 mV, slow_low_rc |
| eye at 1 mApp, ff, 85 C, 1.71 V | at least 200 mV | 255 mV, fast_hot_low | 260 mV, fast_hot_low |

The acquisition booster's rows are the project's own. Their extracted figures come from the CI run of commit dead166 and their schematic figures from `signoff sim --schematic` runs of the same circuit; the rows above were not run again on the schematic with the booster in.

| figure | limit | schematic | extracted |
|---|---|---|---|
| dark power-up with C_I discharged after a 1 us supply ramp (a slower ramp can take longer), time for ctl to settle within 0.5 mV | at most 100 us | 39.2 us, slow (46.7 us at fast_hot_low) | 44.8 us, slow (29 to 45 us at the corners; 51.7 us at fast_hot_low, 34 to 52 us at the crossings) |
| booster's leakage into C_I while off | at most 50 pA | 4.3 pA, fast_hot_low | 3.1 pA, slow; 4.3 pA at fast_hot_low |
| model: live-traffic limits after power-up at 1 mApp and after steps from dark | at most 100 us | - | 33.9 us, slow (21.1 to 33.9 us) |
| model: production test started 100 us after power-up | passes | - | passes at every corner |
| traffic acquisition on transistors at tt (record, `make acquisition`) | - | - | 29.6 us after power-up |

The operating-point bench reads the limiter's inner nets by their extracted names and runs on the extracted core only. The drawn blocks gain a little over their schematics because the kit's models treat a multi-finger schematic device and the drawn fingers differently, and lose bandwidth to wiring capacitance, the limiter a quarter of it. The jitter at 1 mApp grows most, from 19.7 to 34.0 ps at slow_cold: the buffer's square law makes the full-input signal lopsided, and the drawn limiter's coupling between the two sides of each differential node slows its edges (design failures document). The DC loop's gain above 30 MHz rises from coupling between the ripple filter's outputs and the bias nets that the layout keeps small but not nil. At fast_high_rc the DC loop keeps 50.0 degrees of margin; 55 degrees would need C_I near 33 pF (design review document).

| drawn block | area | block rows (project's own), worst schematic and extracted |
|---|---|---|
| TIA pair | 42.4 x 61.7 um (2616 um2) | transimpedance bandwidth with the photodiode 1844 and 1786 MHz (slow), at least 1400 MHz; IN and fb 76.5 and 88.7 fF (fast), at most 150 fF |
| buffer | 25.0 x 25.6 um (640 um2) | differential gain 2.43 and 2.45 (slow), at least 1.0 |
| limiter | 158 x 55 um (8744 um2) | gain 45.8 and 47.4 dB (fast), bandwidth 1812 and 1402 MHz (slow), loaded by the driver |
| DC loop | 182 x 202 um (36636 um2) | integrator offset 6.0 and 4.9 mV of at most 8.8 mV (30 samples, tt) |
| driver | 172.5 x 52.0 um (8970 um2) | swing into 100 ohm 287 and 292 mVpp (fast), at least 250 mVpp |

IN carries 8.0 fF of wiring in the drawn TIA pair and fb, which the macro ties to IN, 3.6 fF. With M1's gate and RF the pair's bench reads 85 to 89 fF on IN and fb together over its four corners (tt, slow, slow_cold, fast), against 73 to 77 fF on the schematic, beside the photodiode's 0.5 pF.

![eye at 20 uApp, tt](doc/img/eye_min_tt.png) ![eye at 1 mApp, tt](doc/img/eye_max_tt.png)

The eyes are one PRBS7 period at tt from the CI run, folded on two bit intervals (`make plots`).

![TIA pair layout](doc/img/layout_tia_pair.png)
![buffer layout](doc/img/layout_s2d.png)
![limiter layout](doc/img/layout_limiter.png)
![DC loop layout](doc/img/layout_dcloop.png)
![driver layout](doc/img/layout_cml_driver.png)

The real-number model (`model/`) takes its parameters from block simulations at each corner, and the `model` bench compares its small-signal gain from IN to the output with the transistors' at 30, 100 and 300 MHz. The sequencer is checked by a self-checking bench around the model in Icarus and Verilator (`make seq-bench`) and goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make seq-flow`). The datasheet under doc/ gives every figure with its minimum, typical and maximum over the corners and crossings.

| planted fault | configuration | caught by, in the CI run |
|---|---|---|
| DC loop's sense inputs swapped at the receiver top | carlimo | output_offset_systematic, 138 to 158 mV |
| driver's output tail drawn at half its size, schematic alike | carlimo | model_eye, 140 to 161 mV |
| verdict read a cycle early in the sequencer | carlimo | sequencer_bench, 20 failures |
| one finger of each limiter pair drawn onto the other drain | limiter | LVS |
| booster's sense inputs swapped, schematic and layout alike | carlimo | dark_power_up, 150 us at slow_cold, 3 of 4 corners outside (68 us at the fourth) |

The CI run of commit dead166 on a clean clone with an empty HOME took 1960 s (32.7 min) on 8 cores, over the 30-minute budget, with two other ngspice runs (the end of the transistor acquisition record and a check of the planted fault) sharing the machine for its first two minutes, and every configuration ended in SIGNOFF PASS. The carlimo configuration's benches took 1080 s and its four planted faults 358 s; the new dark power-up runs, the model bench's acquisition runs (about 3 minutes a corner) and the tighter operating points account for most of the growth from 1188 s at 68fc554.

Known limits, which no row of the specification covers:

- The acquisition booster stops at its threshold, about 4 duty points, and leaves the rest to the integrator. At 20 uApp a duty-cycle error decays with a time constant near 0.1 ms on the model (`make model-settling`), and at 1 mApp the last few points take milliseconds (`make model-acquisition`). The loop settles where the limited output's mean is zero, 50.0 %, which is 0.39 points below the PRBS7 pattern's own 50.39 %.
- A change of input that arrives while the booster's lock is set is left to the integrator. After a dark power-up the lock clears once the loop has settled, so light that arrives between about 27 and 62 us after the supply comes up takes milliseconds to be acquired (model, tt). A lock that clears on its own acquired that light, but the loop's operating point then failed to converge in the offset benches (design failures document).
- The tester waits 100 us after power-up before it starts the production test; on the model a test started then passes at every corner.
- vbp sits 4 % low at slow_cold (pending list).

## Pins

| pin | direction | description |
|---|---|---|
| IN | input | photodiode anode; photocurrent flows into the pin |
| OUTP, OUTN | output | CML data, 50 ohm back-terminated; OUTP is high while light is received |
| IBIAS | input | 50 uA reference current sourced into the pin |
| TCK | input | tester clock, 50 MHz |
| TRST_N | input | reset, asserted low asynchronously, released through a synchroniser |
| TMODE | input | test-mode request, static during a test, synchronised; low in mission mode |
| TPASS, TDONE | output | pass flag and end of the test sequence |
| VDD, VSS | supply | 1.71 V to 1.89 V for the analog chain and the sequencer |

## Use

On a fresh machine with the tools below:

```
make          # builds everything and runs the live-traffic bench at tt: eye and jitter
make test     # what CI runs: build, the script tests, signoff run on each configuration
```

`make test` prints the pending list at its end. The build draws the five drawn blocks from their Magic scripts (`make layout`), and `make reduced` writes the extracted netlists that the receiver's benches simulate, in which each array of identical parallel units is one multiplied device. `make seq-bench` and `make seq-flow` run the sequencer's bench and its OpenROAD flow on their own. Longer runs stay outside CI:

- `make schematic-results` runs every bench on the schematics, and `make results` turns it and the last `make test` into the Results document.
- `make datasheet` writes the datasheet's electrical table from the last `make test`, and `make plots` draws its curves and the layouts.
- `make model-params` renews the model's committed typical parameters, and `make model-settling` and `make model-acquisition` run the two long records on the model in Verilator (about 5 minutes and an hour of one core).
- `make optable` writes the operating-point tables at the four corners and three crossings, `make settling` runs the duty-cycle settling on transistors (about an hour of one core), and `make acquisition` a power-up with 1 mApp traffic on transistors at tt (one to two hours of one core).

## Tools

- `signoff`, the project's sign-off command, which judges every row of signoff/carlimo.toml and signoff/crossings.toml and signs off the drawn blocks with signoff/tia_pair.toml, s2d.toml, limiter.toml, dcloop.toml and cml_driver.toml (DRC in KLayout and Magic, LVS in netgen, extraction). Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, Verilator, Magic, netgen, KLayout with its Python module (`PYTHON_EXE`), Python 3 with NumPy (and for `make plots` matplotlib, rsvg-convert from librsvg2-bin and ImageMagick, which render the schematic figures).
- OpenROAD-flow-scripts under `FLOW_HOME`, with Yosys and OpenROAD, for the sequencer.
- The SKY130 kit (sky130A) under `PDK_ROOT`, with its sky130_fd_pr devices and sky130_fd_sc_hd cells.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | cells: bias, tia, tia_pair (main and dummy TIA), s2d, cherry_hooper, limiter (four Cherry-Hooper cells), booster, dcloop (with the booster), cml_driver, test_inj, test_cmp |
| layout/ | Magic scripts that draw the TIA pair, the buffer, the limiter, the DC loop and the driver from the kit's generators, and their shared drawing helpers |
| spice/ | the receiver core and macro, the sequencer's d_cosim wrapper |
| rtl/ | the test sequencer |
| model/ | the real-number model of the macro and its typical parameters |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks, one per bench, the model's block decks and testbench, the sequencer's reset test and bench, and the model records |
| scripts/ | PRBS stimulus, eye and jitter measurement, netlist reduction, the model bench, operating-point, results and datasheet tables, plots |
| tests/ | tests of the scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, operating points, results |
