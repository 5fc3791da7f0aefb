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

RESULTS_TABLE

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
