# haadelta

haadelta is a pixel-level analog-to-digital converter for a stacked logarithmic image sensor, on IHP SG13G2 with 1.2 V sg13_lv devices and cap_cmim capacitors. Each pixel has a first-order switched-capacitor delta-sigma modulator and its own decimator. The modulator converts the pixel voltage, 0.4 to 0.8 V, into a bitstream at an oversampling ratio of 1024. It works from 1.08 to 1.32 V and from -40 to 85 C.

A range pin scales only the bias current. The slow range clocks at 64 kHz for 62.5 frames a second, and the fast range at 1.024 MHz for 1000 frames a second.

## Block diagram

```
                      clk ──► clockgen ──► p1 p1d p2 p2d (and inverses)
                                                   │
 vin ───TG p1d──┐                                  │        ┌──── Ci ────┐
 vrefp ─TG selp─┼── Cs ──┬── TG p1 ── vcm          │        │            │
 vrefn ─TG seln─┘        └── TG p2 ────────────── sump ─┤         ├── outn ──┬──► comparator ──► bit
                                                        │   ota   │          │     (clk = p1)
 vcm ───TG p1d/p2d── Cs ─┬── TG p1 ── vcm               │  + cmfb │          │
                         └── TG p2 ────────────── sumn ─┤         ├── outp ──┘
                                                        └──── Ci ────┘
 reset ──► TG across each Ci, clears bit   bit, p2d ──► dacsel ──► selp, seln
 iref, range ──► bias ──► vbn vbcn vbp vbcp (ota, cmfb)
```

In p1 (clk high) the positive sampling capacitor Cs holds vin against vcm, and the comparator decides on the integrator output, except in the reset clock, when it makes no decision and bit is held at 0. In p2 the left plate of Cs moves to vrefp when the bit is 1 and to vrefn when it is 0, and its charge goes onto Ci. Cs is 200 fF and Ci is three such units, so g = Cs/Ci = 1/3. The negative half has the same network with its left plate held at vcm. A frame is 1024 clocks, and reset clears both Ci for its first clock. With V_N = outn - outp after N clocks, the input is

    (vin - vrefn)/(vrefp - vrefn) = (ones + V_N / (g (vrefp - vrefn))) / N

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | input | 0.4 to 0.8 V | pixel voltage |
| vrefp, vrefn | input | 0.8 V, 0.4 V | feedback levels |
| vcm | input | 0.5 V | OTA common mode and right-plate reference |
| iref | input | 100 nA | reference current, sunk by the bias block |
| range | input | logic | 0 slow range, 1 fast range |
| clk | input | logic | modulator clock, 50% duty |
| reset | input | logic | high for the first clock of a frame: clears both Ci and the held bit |
| bit | output | logic | modulator bit, valid while clk is low |
| vdd, vss | supply | 1.08 to 1.32 V | one supply |

## Using the modulator in your own deck

Include circuits/*.spice (or the extracted netlists that `signoff extract` writes for the drawn blocks), instantiate `modulator` by its ports, and drive clk, reset and range from logic buffers. The kit's .spiceinit and `PDK=ihp-sg13g2` are needed outside signoff. Use the options of signoff/solver.toml:

    .option reltol=1e-4 chgtol=2e-15 trtol=50 method=gear noopiter cshunt=2e-15

The operating point then converges at every corner in both ranges with no node sets. noopiter is needed at ss_1p08V_m40C, where the first direct Newton iteration fails. Start the transient with reset high, as a frame does: reset clears the set-reset latch that holds the bit, and the comparator makes no decision in the reset clock, so the bit is 0 from the operating point on and no .ic is needed. chgtol must stay below the charge of a logic node: with the default, the bit latch flipped in single long time steps while a slow clock edge was the only thing moving. trtol = 50 widens only the truncation-error test, to trtol times reltol = 5e-3 (3.5e-3 with reltol = 5e-4 and the default trtol of 7), while Newton still converges to 1e-4; a conversion then takes a little over half the time. cshunt puts 2 fF on every node, about the least wiring and junction that a drawn node has, because high-impedance stack nodes kicked by clock edges and a comparator regenerating from a near-zero input stopped long transients.

Give your deck a breakpoint about 2 ns before each clock edge, as benches/clock.spice does with a pulse source that drives only a resistor (Vbrk, Rbrk). ngspice judges the first step after a breakpoint against the sum of that step and the one before it, so after a long step up to the clock source's edge it can accept a step in which the bit latch flips; with trtol = 50 one density conversion flipped there until the benches had these breakpoints. Long transients still stop now and then with "timestep too small" (about one in a hundred in a CI run, the design notes give the cases), so check the log of every run.

Every conversion bench reads the integrator clock by clock, and you can do the same in your deck: the change of outn - outp across each p1 should stay within a few tens of microvolts (under 1 mV for the largest step at the ss corners), and each p2 step should be g (vin - vref) within a millivolt. A wrong clock moves either by tens of millivolts, while the count of ones hides it.

## Layout

The OTA, the DDA and the comparator are drawn by Magic Tcl scripts in layout/ from the kit's device generators. `make layout` writes build/layout/*.gds, and every bench of signoff/haadelta.toml then simulates their C-only extraction. Each block has its own configuration of kind analog (signoff/ota.toml, cmfb.toml, comparator.toml) with zero DRC errors, an LVS match and one row on the block alone; the areas below are the figures of those configurations in the last CI run of 2026-12-21, where each ended SIGNOFF PASS. The switches, capacitors, bias, clock generator and feedback select stay schematic with estimated wire loads.

| Block | Area | Matching | Own row |
|---|---|---|---|
| ota | 3089 um2 | input pair ABBA over BAAB with dummies, folding sources and sinks interdigitated with dummies, cascode pairs side by side | ota_block.gain_db at least 66 dB |
| cmfb | 2853 um2 | four DDA inputs in one common-centroid row, tail units on one centroid over two stacks, mirrored loads | cmfb_block.cm_error_mv at most 5 mV |
| comparator | 209 um2 | cross-quad input pair with dummies, latch pairs side by side, mirror-symmetric routing | comparator_block.failures at +-1 mV, 0 |

doc/plots/layout_*.png are made by doc/plots/layouts.py from the built GDS.

## Decimator

Each pixel has its own decimator, which weighs the 1024 bits of a frame with a triangular window and reads the sum out as a 19-bit word. The logic is bit-serial. A serial clock at 20 times the modulator clock (20.48 MHz in the fast range, 1.28 MHz in the slow range) divides each modulator clock into 20 slots, and one coefficient generator, shared by the array, derives the modulator's clock and reset from it and streams the coefficients to every pixel.

The generator counts the taps of a frame, k = 0 to 1023, one a modulator clock. Tap 0 is the reset clock. In every clock it streams the weight min(k, 1024 - k) of the previous tap, least significant bit first, in slots 0 to 9, and zeros in slots 10 to 19. The pixel samples the modulator's bit at the end of slot 14, in the middle of p2, and holds it through the next modulator clock. When the held bit is 1, the pixel's full adder adds the coefficient to its accumulator in slots 0 to 18, one bit a slot, while the 19-bit word circulates least significant bit first. Slot 19 clears the carry and leaves the accumulator alone. When the held bit is 0, the accumulator's clock is gated off and the word is unchanged.

During tap 0 the accumulator is clocked whatever the bit. It shifts the word out on value and zeros in, so every frame is read out and cleared, including one whose last bit is 0. Bit i of the word is on value during slot i of tap 0 (i = 0 to 18). You can read it on the falling edge of serial_clock in that slot.

The word for a frame whose bits are b(0) to b(1023) is

    value = sum of min(k, 1024 - k) b(k) over k = 0 to 1022

The bit of tap 1023 is dropped, because it would be added in the next frame's tap 0, the readout. Its weight is 1, so a frame of all ones reads 2^18 - 1 = 262143. The reference model, haadelta/decimation.py, gives exactly these words.

### Ports

rtl/decimator.sv holds one generator and one pixel, the block that the flow builds and the testbenches simulate.

| Signal | Direction | Width | Function |
|---|---|---|---|
| serial_clock | input | 1 | serial clock, 20 slots a modulator clock |
| reset_n | input | 1 | asynchronous reset, active low, released synchronously with serial_clock |
| modulator_bit | input | 1 | the modulator's bit |
| clk | output | 1 | modulator clock, high in slots 0 to 9 |
| reset | output | 1 | modulator reset, high through tap 0 |
| value | output | 1 | the last frame's word during tap 0, bit i in slot i |

The generator (rtl/coefficient_generator.sv) drives these nets to every pixel (rtl/decimator_pixel.sv). All of them, and clk and reset, come straight from registers clocked by serial_clock.

| Signal | Direction at the pixel | Width | Function |
|---|---|---|---|
| coefficient | input | 1 | weight of the previous tap, bit i in slot i, 0 in slots 10 to 19 |
| sample | input | 1 | high in slot 14 |
| last_slot | input | 1 | high in slot 19 |
| readout | input | 1 | high through tap 0, the same register as reset |

### Timing

| Slot | clk | Generator | Pixel |
|---|---|---|---|
| 0 | rises at the start | coefficient bit 0 | adds bit 0 when the held bit is 1, or in tap 0 shifts word bit 0 out |
| 1 to 9 | high (p1) | coefficient bits 1 to 9 | adds, while the modulator decides its bit |
| 10 to 13 | falls at the start of 10 (p2) | coefficient 0 | adds the carry into the upper bits |
| 14 | low | sample high | samples the modulator's bit at the end of the slot |
| 15 to 18 | low | coefficient 0 | adds, and the word has turned once at the end of slot 18 |
| 19 | low | last_slot high, and the next tap and weight are loaded at the end | holds the word, clears the carry and takes the sampled bit as the held bit at the end |

While reset_n is low, every register is cleared, clk and reset are high and the accumulators hold 0. The first modulator clock after reset_n rises is tap 0.

The accumulator's clock passes through a latch-based gate (rtl/clock_gate.sv) whose enable is the held bit or readout, outside slot 19. The latch holds the enable while serial_clock is high, so the gated clock cannot glitch. In the flow the define SG13G2 replaces the latch with the kit's clock-gate cell, sg13g2_lgcp_1.

### Verification

    signoff sim signoff/haadelta.toml decimator
    signoff sim signoff/haadelta.toml flow

The first runs `python3 -m haadelta.logic`, which writes eight frames and the model's words to build/ (or the run's folder under signoff) and runs two Icarus benches on the RTL. tb/decimator_tb.sv drives the bits in p1 as the modulator does, reads every word, and counts a word as failed when it differs from the model, holds an unknown bit, or when clk or reset strayed from the table above during its frame. Its frames are random, all ones, all zeros, both alternating patterns, and an ideal modulator at 30% of span, and five of them end on a 0 bit. tb/decimator_reset_tb.sv starts from the unknown power-up state, asserts reset_n, and counts unknown values on the outputs and on the generator's nets at every serial clock through two frames, a second reset during an addition, and one more frame. The bench prints failures and unknown_outputs.

The second runs flow/run.sh, which takes rtl/ through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2) into build/flow. flow/config.mk times and repairs both Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), and flow/decimator.sdc sets the 20.48 MHz serial clock, a fifth of the period outside the block on every port, and 5% early and late derates. The script prints setup_slack_ns and hold_slack_ns (the worst of both corners, from the report that flow/corner_slack.tcl adds to the flow's final stage), route_violations (from the detailed router's report) and power_uw (the higher corner of the flow's power report, at 20.48 MHz with the flow's default switching activity). The flow takes about 3 minutes on two cores.

## Results

The datasheet (doc/datasheet.md) gives every figure with its minimum, typical and maximum, and the main curves. The table below gives the worst case of each row in the `signoff run` of signoff/haadelta.toml that `.ci/run` made in a fresh clone of commit ec167e8 on 2026-12-22, held to two cores (`taskset -c 0,1`), over the five corners and both ranges. Transistor rows simulate the OTA, the DDA and the comparator from their extracted layouts and the rest from the schematics; the model rows come from the model fitted at each corner from block benches on the same netlists. .ci/run took 79 minutes and 2.6 hours of CPU time on the two cores and exited 0; the verdict of signoff/haadelta.toml is SIGNOFF OPEN (every row that fails is on the pending list), and ota, cmfb and comparator end SIGNOFF PASS. The same kind of run on commit d518aef, whose OTA layout adds Metal1 fill beside the sinks' ring and extracts to the same simulated netlist, gave every figure of the table unchanged, in 83 minutes and 2.7 hours of CPU time, and the same verdicts.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical, function_corners | at most 2% of span | 0.469% | every corner, the count quantization | extracted core | met at typical; open at every corner: one of ten runs stopped |
| density | at most 2% of span | 0.156% | nine of ten runs | extracted core | open: the conversion at 95% of span at ss_1p08V_m40C fast stopped |
| ota_gain | at least 66 dB | 71.6 dB | ss_1p08V_85C fast | extracted OTA and DDA | met |
| offset | within +-20 mV at 3 sigma | -5.31 to 5.42 mV | tt_1p20V_27C fast, 20 samples | extracted core | met |
| noise | at most 22 uV rms | 17.8 uV | ff_1p08V_85C slow, 85 C | .noise plus simulated kT/C, an estimate | met |
| snr | at least 72 dB | 71.68 dB | ff_1p08V_85C slow | model | missed at that corner, open |
| snr_stretch | at least 78 dB | 71.68 dB | ff_1p08V_85C slow | model | missed (stretch) |
| agreement | at most 0.5% of span | 0.0034% | ss_1p08V_85C fast, nine of ten runs | model and extracted core | open: the same stopped run |
| power_slow | at most 1.5 uW | 0.440 uW | tt_1p20V_27C | extracted core | met |
| power_fast | at most 10 uW | 4.81 uW | tt_1p20V_27C | extracted core | met |
| stability_dm | at least 60 deg | 64.9 deg | ff_1p32V_m40C fast | extracted core | met |
| stability_cm | at least 60 deg | 61.5 deg | tt_1p20V_27C slow | extracted core | met |
| startup | at most 10 mV | 4.80 mV | ff_1p08V_85C slow | extracted core | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | Icarus | met |
| logic_setup, logic_hold, logic_route | at least 0 ns, 0 | 37.8 ns, 0.118 ns, 0 violations | | stock flow | met |

The project adds its own rows in signoff/haadelta.toml, judged in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| step_error, the model's one-step error (largest mean at 10, 50 and 90% of span) | at most 20 uV | 13.8 uV | ss_1p08V_85C fast, nine of ten runs | open: the same stopped run |
| hold, change of V across any p1 of the density conversions | at most 2 mV | 0.80 mV | ss_1p08V_85C fast, nine of ten runs | open: the same stopped run |
| step, departure of any p2 step from g (vin - vref) | at most 2 mV | 1.03 mV | ss_1p08V_85C fast, nine of ten runs | open: the same stopped run |
| offset_hold, offset_step, the same in each offset sample | at most 2 mV | 0.102 and 1.21 mV | 20 samples | met |

Every figure that was measured meets its row except the snr row. The snr row is missed at one case: the model carries the transistors' slewing, fitted at 7, 31, 69 and 93% of span, and its slew and skew terms cost about 3.5 dB at ff_1p08V_85C in the slow range, which reads 71.68 dB; the other nine cases read 73.6 to 79.0 dB. One of the fifty density conversions (95% of span at ss_1p08V_m40C in the fast range) stopped with "timestep too small" during the comparator's first decision after reset, so the six rows that the density bench measures have no figure at that case and are on the pending list; the design notes give what was found. The planted faults are caught: the range switch gated by range instead of its inverse (power_slow, 4.29 uW), the pixel's readout gate left out of the clock enable (logic_bench, 7 failed words), and the vbcp diode drawn 40 um wide in place of 0.4 um (ota_gain, 48.1 dB at ss_1p08V_85C in the fast range). The OTA's configuration catches its own layout fault (an output cascode gate left unconnected) by LVS. The items still open are in signoff/pending, which `make test` prints first.

## Model

haadelta/model.py is a behavioural model of the incremental loop. Each clock k decides the bit on the held integrator voltage and then integrates one charge step:

    b_k = [V_(k-1) > threshold]
    q_k = vin - vref(b_k),  d = vin - (vrefp + vrefn)/2
    V_k = V_(k-1) - leak V_(k-1) + gain [q_k (1 + slew |q_k| + skew q_k + swing V_(k-1))
                                         + offset + tilt d + bow d^2 + noise_k] + droop

The terms in q_k carry the OTA's slewing on large steps, swing the change of the step with the output, and tilt and bow an offset that moves with the input. noise_k holds the white noise of kT/C and the sampled OTA noise, from seeded numpy generators, and a seeded 1/f sequence for the OTA's flicker noise. The density and snr benches of signoff/haadelta.toml fit every parameter at the corner being judged, from block benches that they simulate themselves through the corner's netlists:

| Parameter | Block bench | Fit |
|---|---|---|
| gain, leak, offset, tilt, bow, slew, skew, swing | benches/step.sp, 48 clocks of the modulator with vin held at 93, 7, 31 and 69% of span | least squares of each step, with V read at the end of each hold |
| droop | benches/droop.sp, the integrator held in p1 for one slow-range period | slope of the held voltage times the clock period |
| threshold | benches/comparator_offset.sp, an input staircase into the comparator | trip point |
| white, flicker | benches/noise.sp, .noise of the network held in p1 and in p2 | kT/C of both halves at the end of each phase plus the sampled OTA noise, and W + K/f fitted below half the clock rate |

The density bench converts 5, 10, 50, 90 and 95% of span on transistors over 128 clocks. From the conversions at 10, 50 and 90% it prints the largest difference of the model's and the transistors' corrected estimates (agreement_pct) and the model's one-step error: the transistors' step less the model's step from the same held voltage and bit, referred to the input, as its mean at each input and its rms. The largest mean is the project row step_error, because it does not depend on the orbit into which a simple fraction of the span locks. The bench also prints, unjudged, the straight-line residual of the five corrected estimates with the leak and swing taken out along the recorded trajectory. The snr bench converts 100 DC inputs from 5 to 95% of span over one 1024-clock frame each, decimates them with the logic's triangular filter, fits a straight line and prints the SNR against a uniform input over the span. Each run prints its fitted parameters and which blocks were extracted.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Magic, Netgen and KLayout, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

Two commands set everything up on a fresh machine. The first converts one DC input at the typical corner in the fast range and prints its bits, ones-density and corrected estimate (a few minutes), and the second runs the tests:

    make convert VIN=0.6
    make test

`make test` runs the measurement tests with pytest, draws the layouts, and then runs `signoff run` on signoff/ota.toml, cmfb.toml, comparator.toml and haadelta.toml, every bench at every corner. Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=ota_gain CORNER=ss_1p08V_m40C RANGE=0` | one bench at one corner |
| `make layout` | the three GDS files from layout/*.tcl |
| `make crossings` | each block's shortest bench at the crossings (doc/crossings.md) |
| `make frame VIN=0.6` | one 1024-clock frame on transistors, its density, estimate and decimated word (about an hour) |
| `make plots RUN=build/signoff/haadelta` | the datasheet plots from a signoff run's folder and the layout pictures; it installs matplotlib into the venv first |
| `make mismatch` | the comparator's trip point and the DDA's common-mode error over 20 mismatch samples, printed and not judged |
| `signoff sim signoff/haadelta.toml clock_edges --corner ff_1p08V_85C --at range=0 --at vin=0.5731 --at rclk=100 --at tedge=0.5e-9,5e-9` | one conversion with the clock pin driven from a source through rclk, with slow and fast edges |
| `make drivers` | four inputs with the clock pin driven from buffers and from a source through 100 Ohm to 1 kOhm with 1 to 5 ns edges, in the slow range at ff_1p08V_85C and ss_1p08V_m40C and the fast range at ss_1p08V_m40C, outside CI (doc/design_notes.md records the results) |
| `signoff sim signoff/haadelta.toml cost --corner tt_1p20V_27C --at range=1 --at vin=0.6028` | 17 clocks, whose run.log gives the solver's iterations and time points, the deck on which the conversion's cost is measured |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: bias, ota, cmfb, comparator, clockgen, dacsel, tgate, inverter, nor2, the switched-capacitor network and the top, modulator |
| layout/ | Magic Tcl scripts of the OTA, the DDA and the comparator |
| benches/ | ngspice decks, one for each figure, the block benches and the crossings configuration |
| haadelta/ | Python: raw-file reading, bitstream measurement, the noise estimate, the behavioural model and its fitted benches, the decimator's reference model and the scripts of its benches |
| rtl/ | SystemVerilog of the decimator: pixel, coefficient generator, clock gate and the block of one of each |
| tb/ | Icarus testbenches of the decimator |
| flow/ | the decimator's stock-flow configuration, constraints and script |
| signoff/ | the locked limits, the configurations, the blocks and benches they share, and the pending list |
| tests/ | pytest; tests/cases holds the inputs written here, tests/faults the planted faults |
| doc/ | datasheet, design review table, design notes, crossings, plots and their scripts |
