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
 reset ──► TG across each Ci          bit, p2d ──► dacsel ──► selp, seln
 iref, range ──► bias ──► vbn vbcn vbp vbcp (ota, cmfb)
```

In p1 (clk high) the positive sampling capacitor Cs holds vin against vcm, and the comparator decides on the integrator output. In p2 the left plate of Cs moves to vrefp when the bit is 1 and to vrefn when it is 0, and its charge goes onto Ci. Cs is 200 fF and Ci is three such units, so g = Cs/Ci = 1/3. The negative half has the same network with its left plate held at vcm. A frame is 1024 clocks, and reset clears both Ci for its first clock. With V_N = outn - outp after N clocks, the input is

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
| reset | input | logic | high for the first clock of a frame |
| bit | output | logic | modulator bit, valid while clk is low |
| vdd, vss | supply | 1.08 to 1.32 V | one supply |

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) in the `signoff run` that `make test` started on 2026-12-20, over the five corners of the specification: tt_1p20V_27C, ss_1p08V_85C, ff_1p32V_m40C, ss_1p08V_m40C and ff_1p08V_85C. The run took 70 minutes on 8 cores and ended SIGNOFF FAIL before the rows below were put on the pending list. With them listed, the same run should end SIGNOFF OPEN (not signed off); that verdict comes from reading how the pending list is applied, as no full run was made after the rows were listed.

| Row | Limit | Result | Worst figure and where | Status |
|---|---|---|---|---|
| function_typical | at most 2% of span | fast range 0.47% (tt); slow range 5, 10 and 50% within 0.47%, the 90 and 95% conversions stopped | tt_1p20V_27C, both ranges | pending: ngspice stops |
| function_corners | at most 2% of span | all 35 complete conversions of 50 within 0.47% | three of ten runs complete | pending: ngspice stops |
| density | at most 2% of span | complete conversions at 10, 50 and 90% within 0.16% | three of ten runs complete | pending: ngspice stops |
| ota_gain | at least 66 dB | 66.9 to 79.5 dB | 66.9 dB, ss_1p08V_85C fast | met |
| offset | within +-20 mV at 3 sigma | 19 of 20 samples: -2.7 to 3.7 mV (mean 0.50 mV) | tt_1p20V_27C fast | pending: one sample stopped |
| noise | at most 22 uV rms | 17.6 to 20.6 uV (estimate from .noise plus sampled kT/C) | 20.6 uV, ff_1p08V_85C slow, 85 C | met |
| power_slow | at most 1.5 uW | 0.394 uW | tt_1p20V_27C | met |
| power_fast | at most 10 uW | 4.15 uW | tt_1p20V_27C | met |
| stability_dm | at least 60 deg | 68.2 to 74.0 deg | 68.2 deg, ff_1p32V_m40C fast | met |
| stability_cm | at least 60 deg | 72.1 to 83.6 deg | 72.1 deg, ff_1p32V_m40C fast | met |
| startup | at most 10 mV | 8 of 10 runs: 0.52 to 5.3 mV | 5.3 mV, ff_1p08V_85C slow | pending: two runs stopped |
| agreement, snr, snr_stretch | model rows | no model yet | | pending: not built |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | decimator rows | no decimator yet | | pending: not built |

The complete conversions give exactly the ideal count (7, 13, 64, 115 and 121 ones of 128 at 5, 10, 50, 90 and 95% of span), so their error is the count quantization alone. A third of the long transients stop with ngspice's "timestep too small" at a clock edge, mostly at 85 C; the design notes describe what was tried. The planted fault (the range switch gated by range instead of its inverse) is caught by power_slow.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Python 3.11 and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

Two commands set everything up on a fresh machine. The first converts five DC inputs at the typical corner in the fast range, and the second runs the tests:

    make convert
    make test

`make test` runs the measurement tests with pytest and then `signoff run signoff/haadelta.toml` over every bench at every corner. `make bench BENCH=ota_gain CORNER=ss_1p08V_m40C RANGE=0` runs one bench at one corner.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: bias, ota, cmfb, comparator, clockgen, dacsel, tgate, inverter and the top, modulator |
| benches/ | ngspice decks, one for each figure, and the block benches |
| haadelta/ | Python: raw-file reading, bitstream measurement, the noise estimate |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest; tests/cases holds the inputs written here |
| doc/ | design review table and design notes |
