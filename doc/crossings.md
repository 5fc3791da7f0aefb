# Crossings

You run these checks with `make crossings`, outside CI. Each block's shortest bench runs at the two crossings that the specification's ranges allow, slow and cold (ss_1p08V_m40C) and fast and hot at low supply (ff_1p08V_85C), and at two corners that cross the passives against the transistors: fast devices with slow passives (ff_1p32V_m40C_passives_wcs, res and cap wcs) and slow devices with fast passives (ss_1p08V_85C_passives_bcs, res and cap bcs). The corners are in benches/crossings.toml. The OTA, DDA and comparator are their extracted layouts; the bias check probes devices by name and so runs on the schematics.

Every figure below comes from the run of 2026-12-21 (`make crossings` on the present netlists, with the configuration's reltol then at 5e-4), except the one case run again at reltol = 1e-4, which the failures below give. No bench is judged by a row here, so the table says what was expected.

## Results

| Bench | Figure | ss_1p08V_m40C | ff_1p08V_85C | ff_1p32V_m40C passives wcs | ss_1p08V_85C passives bcs | Expected |
|---|---|---|---|---|---|---|
| bias_check | fast-to-slow current ratio | 16.10 | 14.23 | 15.43 | 15.61 | 16 |
| tgate_check | peak on-resistance (0.55 V) | 23.1 kOhm | 5.5 kOhm | 2.5 kOhm | 12.5 kOhm | below 25 kOhm |
| tgate_check | leakage at 0.4 V, 0.1 V across | 0.045 pA | 6.7 pA | 1.2 pA | 4.5 pA | below 10 pA |
| tgate_check | settling error of 200 fF after 100 ns | 0.016 ppm | 0.27 ppm | 0.13 ppm | 0.40 ppm | below 10 ppm |
| clockgen_check | least non-overlap gap, 0.5 and 5 ns input edges | 1.04 ns | 0.92 ns | 0.55 ns | 1.25 ns (fast range); slow range stopped | at least 0.3 ns |
| clockgen_check | feedback-select errors | 0 | 0 | 0 | 0 (fast range) | 0 |
| comparator_check | wrong decisions at +-1 mV and +-0.3 V | 0 | 0 | 0 | 0 | 0 |
| comparator_check | clock to bit | 5.4 ns | 1.25 ns | 1.31 ns | 2.65 ns | well inside p1 |
| ota_gain | least gain over +-0.2 V, slow / fast range | 84.3 / 84.5 dB | 74.0 / 73.6 dB | 83.5 / 84.5 dB | 75.9 / 71.6 dB | at least 66 dB |
| ota_gain | output common mode less vcm at +-0.2 V, slow / fast range | 3.1 / 4.1 mV | 11.0 / 5.5 mV | 18.5 / 1.9 mV | 0.2 / 6.3 mV | not judged |

## Failures and open points

- clockgen_check stopped with "timestep too small" at ss_1p08V_85C_passives_bcs in the slow range, 1.5 ns into the 5 ns clock edge (7.814 us). The last accepted points show the bench clock at 0.32 V, the input inverter's output kicked 3 mV above the supply through its gate overlap, and the node between the series PMOS devices of the first NOR gate floating at 1.0385 V between two off devices. Any change to the deck ran it through: no node capacitance option, 2 fF from every node, 5 fF on the two NOR stack nodes alone, the default charge tolerance, reltol = 1e-4, a maximum step of tclk/1000, or trapezoidal integration. With the present configuration (reltol = 1e-4), clockgen_check alone was run again at this corner in both ranges on 2026-12-21 (`signoff sim benches/crossings.toml clockgen_check --corner ss_1p08V_85C_passives_bcs --at range=0,1`): it did not stop, and gave a least gap of 1.43 ns in both ranges at both edge rates, with no feedback-select errors. The other crossing runs in the table were made at reltol = 5e-4 and were not repeated.
- The fast-to-slow current ratio falls to 14.2 at ff_1p08V_85C: leakage adds to the slow range's 6.25 nA units. The slow range then runs about 12% above one sixteenth of the fast current, which costs power but no row.
