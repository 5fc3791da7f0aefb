# haadelta datasheet

haadelta is a pixel-level analog-to-digital converter for a stacked logarithmic image sensor, built on IHP SG13G2 with 1.2 V sg13_lv devices and cap_cmim capacitors. Each pixel holds a first-order switched-capacitor incremental delta-sigma modulator and a bit-serial decimator. The modulator turns the pixel voltage, 0.4 to 0.8 V, into one bit a clock, and the decimator weighs the 1024 bits of a frame with a triangular filter into one word. A range pin scales the bias by 16, so the same pixel runs at 62.5 or 1000 frames a second.

## Block diagram

```
                      clk ──► clockgen ──► p1 p1d p2 p2d (and inverses)
                                                   │
 vin ───TG p1d──┐                                  │        ┌──── Ci ────┐
 vrefp ─TG selp─┼── Cs ──┬── TG p1 ── vcm          │        │            │
 vrefn ─TG seln─┘        └── TG p2 ────────────── sump ─┤         ├── outn ──┬──► comparator ──► bit ──► decimator ──► value
                                                        │   ota   │          │     (clk = p1)
 vcm ───TG p1d/p2d── Cs ─┬── TG p1 ── vcm               │  + cmfb │          │
                         └── TG p2 ────────────── sumn ─┤         ├── outp ──┘
                                                        └──── Ci ────┘
 reset ──► TG across each Ci, clears bit   bit, p2d ──► dacsel ──► selp, seln
 iref, range ──► bias ──► vbn vbcn vbp vbcp (ota, cmfb)
```

In p1 (clk high) the sampling capacitor Cs (200 fF) holds vin against vcm and the comparator decides on the integrator output. In p2 the left plate of Cs moves to vrefp when the bit is 1 and to vrefn when it is 0, and its charge goes onto Ci (600 fF). The negative half has the same network with its left plate held at vcm. reset clears both Ci in the first clock of each frame. After N clocks the count of ones and the final integrator voltage V_N = outn - outp give the input:

    (vin - vrefn)/(vrefp - vrefn) = (ones + V_N / (g (vrefp - vrefn))) / N,  g = Cs/Ci = 1/3

The decimator needs no V_N. Its word, the sum of min(k, 1024 - k) times the bit of tap k, is 2^18 times the input's fraction of the span.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | input | 0.4 to 0.8 V | pixel voltage, from the pixel's source follower |
| vrefp, vrefn | input | 0.8 V, 0.4 V | feedback levels from the row reference buffers |
| vcm | input | 0.5 V | OTA common mode and right-plate reference |
| iref | input | 100 nA | reference current, sunk by the bias block |
| range | input | logic | 0 slow range, 1 fast range |
| clk | input | logic | modulator clock from the coefficient generator, 50% duty |
| reset | input | logic | high for tap 0 of a frame |
| bit | output | logic | modulator bit, valid while clk is low |
| vdd, vss | supply | 1.08 to 1.32 V | one supply |

The decimator's ports and slot timing are in the README.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock, slow range |  | 64 |  | kHz |
| Clock, fast range |  | 1.024 |  | MHz |
| Clocks a frame |  | 1024 |  | |
| Reference current iref |  | 100 |  | nA |
| Input span, vrefn to vrefp | 0.4 |  | 0.8 | V |
| Source resistance of vin |  | 100 |  | kOhm |

The benches drive vin through 100 kOhm and 20 fF, the references and vcm through 1 kOhm and 500 fF of row line, and clk, reset and range from two logic inverters into 40 fF of line.

## Electrical characteristics

Every figure below comes from the `signoff run` of signoff/haadelta.toml that `.ci/run` made on 2026-12-22 in a fresh clone of commit ec167e8 on two cores, with Newton converged to reltol = 1e-4 and trtol = 50, over the five corners tt_1p20V_27C, ss_1p08V_85C, ff_1p32V_m40C, ss_1p08V_m40C and ff_1p08V_85C, in both ranges. One of its fifty density conversions stopped (95% of span at ss_1p08V_m40C in the fast range), so the rows from the density bench give nine of the ten cases. Transistor figures simulate the OTA, the DDA and the comparator from their extracted layouts (C only), and the bias, switches, capacitors, clock generator, feedback select and the comparator clock's NOR from their schematics with estimated wire loads. Typical is tt_1p20V_27C; minimum and maximum are taken over the ten corner and range cases.

| Parameter | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Ones-density error over 128 clocks at 10, 50 and 90% of span, nine of ten cases | | 0.156 | 0.156 | at most 2 | % of span | transistors |
| Ones-density error over 128 clocks at 5 to 95% of span, nine of ten cases | | 0.469 | 0.469 | at most 2 | % of span | transistors |
| OTA DC gain with its integrator load, over +-0.2 V | 71.6 | 81.8 (slow), 81.9 (fast) | 84.6 | at least 66 | dB | transistors |
| Input-referred offset, mean -3 sigma to mean +3 sigma, 20 mismatch samples, fast range | -5.31 | 0.05 | 5.42 | +-20 | mV | transistors |
| Input-referred noise of the decimated output at 85 C | 15.95 | 17.3 (slow), 16.1 (fast) | 17.8 | at most 22 | uV rms | .noise with the kT/C of p1 and p2 simulated, an estimate |
| SNR, 100 DC inputs from 5 to 95% of span, one frame each | 71.68 | 76.0 (slow), 78.6 (fast) | 79.0 | at least 72 | dB | model with the fitted step law; missed at ff_1p08V_85C, slow range |
| SNR in the slow range | 71.68 | 76.0 | 76.0 | at least 78 (stretch) | dB | model |
| Model estimate against the transistors' estimate, 128 clocks, 10, 50 and 90% of span, nine of ten cases | 0.0007 | 0.0017 (slow), 0.0017 (fast) | 0.0034 | at most 0.5 | % of span | model and transistors |
| Model's one-step error, largest mean at 10, 50 and 90% of span, nine of ten cases | 3.0 | 6.8 (slow), 6.7 (fast) | 13.8 | at most 20 (project) | uV | model and transistors |
| Change of the integrator across any p1, nine of ten cases | 0.09 | 0.10 (slow), 0.47 (fast) | 0.80 | at most 2 (project) | mV | transistors |
| Departure of any p2 step from g (vin - vref), nine of ten cases | 0.14 | 0.15 (slow), 0.61 (fast) | 1.03 | at most 2 (project) | mV | transistors |
| Phase margin of the differential loop, least of p1, p2 and reset | 64.9 | 70.4 (slow), 67.5 (fast) | 71.6 | at least 60 | deg | transistors |
| Phase margin of the common-mode loop, least of p1, p2 and reset | 61.5 | 61.5 (slow), 83.7 (fast) | 97.7 | at least 60 | deg | transistors |
| Output common mode 32 clocks after a supply ramp, from either rail | 0.29 | 1.16 (slow), 1.49 (fast) | 4.80 | at most 10 | mV | transistors |
| Supply power of the modulator, slow range | | 0.440 | | at most 1.5 | uW | transistors, tt only |
| Supply power of the modulator, fast range | | 4.81 | | at most 10 | uW | transistors, tt only |
| Power of one coefficient generator and one pixel decimator at 20.48 MHz | | | 81.6 | | uW | flow's power report, worse Liberty corner (run of 2026-12-21) |

Every complete conversion gave exactly the ideal count, 7, 13, 64, 115 and 121 ones of 128 at 5, 10, 50, 90 and 95% of span, so the density errors are the count quantization alone. One density conversion stopped with "timestep too small" during the comparator's first decision after reset (the design notes give what was found); no other transient of the run stopped. The SNR comes from a model whose step law carries the transistors' offset across the span, their slewing on large steps and the change of the step with the output, fitted at 7, 31, 69 and 93% of span at each corner: at ff_1p08V_85C in the slow range the slew terms cost about 3.5 dB, and the figure moves by about a dB with the noise seed and by half a dB between runs whose time steps differ. The decimator's power covers the block that the flow builds, one generator with one pixel and its clock tree, at the flow's default switching activity; the generator is shared by the array, so a pixel's own share is much lower.

## Curves

Density error against input, every corner, both ranges (transistors):

![density error](plots/density_error.png)

OTA gain against differential output at every corner (extracted OTA and DDA):

![OTA gain](plots/ota_gain.png)

Noise contributions at 85 C, worst corner of each range. kT/C of both halves is the largest; x22 and x26 are the OTA's input pair, x0 and x6 its folding sources, x4 and x20 its sinks, x1, x7, x40 and x47 its cascodes (device names of the extraction):

![noise](plots/noise.png)

Model error after the straight-line fit, worst corner of each range, with its SNR:

![model error](plots/model_error.png)

Supply power at tt in both ranges:

![power](plots/power.png)

doc/plots/datasheet.py draws these five from a signoff run's folder (`make plots RUN=...`, here a `signoff run` on 8 cores of the same commit, whose values.csv and density logs equal the CI run's).

## Layout

| Block | Area | Picture |
|---|---|---|
| ota | 3089 um2 | ![ota](plots/layout_ota.png) |
| cmfb | 2853 um2 | ![cmfb](plots/layout_cmfb.png) |
| comparator | 209 um2 | ![comparator](plots/layout_comparator.png) |

Each has zero DRC errors and an LVS match in its own configuration (signoff/ota.toml, cmfb.toml, comparator.toml), which also holds one row on the block alone. The areas are the figures of those configurations in the same CI run, where each ended SIGNOFF PASS. doc/plots/layouts.py draws the pictures from build/layout.

## Not yet shown

The 2 by 2 pixel tile around one shared coefficient generator is not built. A 128-clock transistor conversion takes 137 s of ngspice analysis time alone at tt_1p20V_27C in the fast range, and 135 to 170 s when eight run at once on 8 cores, against the 60 s that the plan aimed at. One density conversion stopped in that run, so six rows lack a figure at one case. The SNR row is missed at ff_1p08V_85C in the slow range, and the stretch SNR of 78 dB is missed in the whole slow range; the design notes give the analysis.
