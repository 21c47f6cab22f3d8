# Carlimo

Carlimo is a 1.25 Gb/s optical receiver front end in SKY130, built as a hard macro for a fibre-link transceiver. It takes 20 uA to 1 mA peak-to-peak of photodiode current and drives a limited NRZ signal of about 300 mVpp differential, back-terminated in 50 ohm, to the clock-and-data-recovery block. It runs from one 1.71 V to 1.89 V supply over -40 C to 85 C. A test mode lets a wafer-probe tester check the whole chain at 50 MHz with no light.

A shunt-feedback TIA turns the photocurrent into a voltage, and a matched dummy TIA gives the reference side. A resistor-loaded buffer makes the pair differential, four modified Cherry-Hooper cells limit it, and a CML driver sends it off the macro. The Cherry-Hooper cells carry an extra load on the input pair's drains, which takes two thirds of that pair's current, so the feedback resistor around the second pair carries little DC and the gain no longer costs headroom. A DC-cancellation loop senses the limiter output through an RC low-pass, integrates it on 25 pF and sinks the average photocurrent at IN through a current-limited device. A sequencer, clocked by the tester, freezes the loop, steps a current injector at IN and reads the driver output through a static comparator.

```
             IN  +-----------+
 photodiode --+->| TIA main  |--+   +-----+   +----+----+----+----+   +------------+
 0.5 pF, 20 R |  +-----------+  +-->| S2D |-->| L1 | L2 | L3 | L4 |-+-| CML driver |--> OUTP/OUTN
              |  +-----------+  |   +-----+   +----+----+----+----+ | +------------+  100 ohm diff
              |  | TIA dummy |--+                                   |       |
              |  +-----------+                                      |  +----------+
              |<-- sink <-- integrator (C_I, hold) <-- RC <----------+  | test_cmp |--> CMP
              |<-- injector <-- sequencer (TCK 50 MHz) <---------------+----------+
```

## Results

Figures from the sign-off runs that `make test` makes (commit 813a86e), on the schematic netlists with estimated wire loads. The worst value over the corners is given with the corner where it occurs. The full tables, with every corner and the three crossings of the specification's ranges, are in the Results document under doc/.

| figure | limit | worst | where | view |
|---|---|---|---|---|
| live traffic, 20 uApp: eye (function_typical at tt) | at least 200 mV | 294 mV | tt | schematic |
| live traffic, 20 uApp: eye | at least 200 mV | 275 mV | fast | schematic |
| live traffic, 20 uApp: jitter | at most 200 ps | 5.4 ps | slow_cold | schematic |
| live traffic, 1 mApp: eye | at least 200 mV | 275 mV | fast | schematic |
| live traffic, 1 mApp: jitter | at most 200 ps | 17 ps | slow_cold | schematic |
| limiter gain, loaded by the driver | at least 30 dB | 49.2 dB | slow | schematic |
| limiter bandwidth | at least 800 MHz (stretch 1100 MHz) | 1745 MHz | slow | schematic |
| input-referred noise, 1 MHz to 875 MHz | at most 1.4 uA rms | 0.48 uA rms | slow | schematic |
| output offset, loop closed, 30 samples | at most 15 mV | 9.9 mV | tt | schematic |
| lower cutoff, largest of four averages | at most 1 MHz | 0.20 MHz | slow_cold | schematic |
| power, test mode off | at most 47 mW | 33.4 mW | tt | schematic |
| production test: pass, cycles, agreement | 1, at most 64, 1 | 1, 40, 1 | every corner | schematic |
| TIA loop phase margin | at least 45 deg | 59 deg | slow_cold | schematic |
| Cherry-Hooper local loop | at least 45 deg | no unity crossing (peak loop gain 0.77) | slow_cold | schematic |
| DC-loop phase margin | at least 45 deg | 66 deg | tt | schematic |
| sequencer reset: unknown outputs | 0 | 0 | Icarus | RTL |
| limiter gain at ss, low R, 85 C | at least 30 dB | 35.5 dB | slow_low_rc | schematic |
| lower cutoff at ff, high R and C | at most 1 MHz | 0.40 MHz | fast_high_rc | schematic |
| eye at 1 mApp, ff, 85 C, 1.71 V | at least 200 mV | 255 mV | fast_hot_low | schematic |

![eye at 20 uApp, tt](doc/img/eye_min_tt.png) ![eye at 1 mApp, tt](doc/img/eye_max_tt.png)

The eyes are one PRBS7 period at tt from the same run, folded on two bit intervals (`make plots`).

Not built yet, and listed in signoff/pending: the real-number model and its agreement row, the sequencer's Verilator bench and OpenROAD flow, the layouts of the limiter and the DC loop, and the four planted faults. The run therefore ends in SIGNOFF OPEN, not SIGNOFF PASS.

Known limits of the first cut, which no row of the specification covers:

- The DC loop slews at about 0.3 mV/us on C_I, so recovery from C_I at the supply rail takes about 6 ms at slow_cold (`dc_loop_recovery`), and acquisition after power-up is of the same order.
- In traffic at 20 uApp the limited output changes the loop's input only through edge timing, so a duty-cycle error decays with a time constant of hundreds of microseconds (`make settling`).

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

`make test` prints the pending list at its end. The build draws the limiter and the DC loop from their Magic scripts (`make layout`), and `make reduced` writes the extracted netlists that the receiver's benches simulate, in which each array of identical parallel units is one multiplied device. Longer runs stay outside CI: `make schematic-results` runs every bench on the schematics, `make results` turns it and the last `make test` into the Results document, `make plots` draws the eyes and the two layouts, `make optable` writes the operating-point tables at the four corners and three crossings, and `make settling` runs the duty-cycle settling on transistors (about an hour of one core).

## Tools

- `signoff`, the project's sign-off command, which judges every row of signoff/carlimo.toml and signoff/crossings.toml and signs off the drawn blocks with signoff/limiter.toml and signoff/dcloop.toml (DRC in KLayout and Magic, LVS in netgen, extraction). Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, Magic, netgen, KLayout with its Python module (`PYTHON_EXE`), Python 3 with NumPy (and matplotlib for `make plots`).
- The SKY130 kit (sky130A) under `PDK_ROOT`, with its sky130_fd_pr devices and sky130_fd_sc_hd cells.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | cells: bias, tia, s2d, cherry_hooper, limiter (four Cherry-Hooper cells), dcloop, cml_driver, test_inj, test_cmp |
| layout/ | Magic scripts that draw the limiter and the DC loop from the kit's generators |
| spice/ | the receiver core and macro, the sequencer's d_cosim wrapper |
| rtl/ | the test sequencer |
| benches/ | ngspice decks, one per bench, and the sequencer's reset test |
| scripts/ | PRBS stimulus, eye and jitter measurement, netlist reduction, operating-point and results tables, plots |
| tests/ | tests of the scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design review, design failures, operating points, results |
