# Design notes

Each design failure met while building haadelta, with its cause and its fix. Figures are from schematic runs at the corner named.

## Bias

- The slow-range currents were a fifth of the fast-range ones, not a sixteenth. A single PMOS range switch in the drain of the 15 units got too little gate drive from vbn. The switch is now two long NMOS devices in series gated by the inverse of range, with a PMOS keeper that pulls their middle node to vdd in the fast range, so the device beside the reference sits a full vbn below its source when open.
- Mirror ratios were 15 to 40% off. Weak-inversion mirrors suffer drain-induced threshold shift, and narrow devices shift the threshold too. Every mirror is now built of identical fingers, and the DDA tails are taken from vbn units.

## OTA and common-mode feedback

- DC gain stuck near 63 dB. The NMOS cascode's intrinsic gain is only about 30 at 0.2 V in this kit, whatever its length. The cascodes were made longer and vbcn lower, so that the sinks sit near 0.27 V at tt.
- Gain was 59 dB at ff_1p08V_85C in the fast range. At 1.08 V and 85 C the sink and the NMOS cascode have only 0.4 V below the low output, and the input devices loaded the folding nodes with about 0.3 uS. The input devices now have cascodes of their own, biased one long-diode drop above the tail; the output branches run at 300 nA with 600 nA folding sources (the plan's 300 nA of slew current a side is kept); and the NMOS cascode is 30 by 4 um. Gain is now at least 68 dB at ff_1p08V_85C.
- The operating point at ss_1p08V_m40C was lost, without an error, when the new input-cascode bias node carried 50 to 100 nA. 200 nA on that node converges at every corner, for about 0.24 uW in the fast range.
- The output common mode ran away at ff_1p08V_85C in the slow range. At 6 nA the wide tail device was at its leakage floor. Narrow tail and cmc-diode fingers and a plain 1:1 mirror fixed it.
- A weak-inversion DDA is linear only to about 70 mV, so at full output swing it lost common-mode sensing. Each DDA input device has its own tail with a triode link to its partner.
- The output common mode was 28 mV off vcm at ff_1p08V_85C. A diode-loaded DDA leaves an error of the current mismatch over its transconductance, and its loop gain was only about 20. An integral path now compares the two DDA branch currents on a 200 fF node and trims the tail drive, so the loop settles where the pairs balance. The common mode is within 2 mV at zero output everywhere; at 0.2 V of differential output it moves by up to 9.9 mV in the slow range at ff_1p32V_m40C.
- The DDA tails were single units whose current changed by 1.3% for 50 mV at 6 nA, which read as 6 mV of common-mode error at full swing in the slow range. Each tail is now two units in series.

## Switches, clock and comparator

- The first transmission gate (L = 0.2 um) peaked at 70 kOhm near 0.55 V at ss_1p08V_m40C and left 485 ppm of settling error. Minimum length is worse because of the kit's halo threshold bump. L = 0.3 um with a 0.7 um NMOS and a 1.5 um PMOS peaks at 23 kOhm and leaks less.
- The comparator kept its previous decision for inputs of 1 mV, because the NAND latch loaded the regenerating nodes differently in each state. Two inverters a side now isolate the latch.
- An input pair of 1 um2 a device gave about 6.7 mV of comparator offset (sigma). 2 um2 and latch devices of L = 0.3 um give about 4.8 mV, from 12 informal mismatch samples at tt.
- The transmission gate cannot drive its PMOS gate 0.4 V beyond its source at the top of the span: vdd - 0.8 V is 0.28 V at 1.08 V. Its leakage with 0.1 V across is 3.9 pA at ff_1p08V_85C, about 0.1 mV over 15.6 us on 600 fF, so the leakage rule's gate margin is not met there and the leakage is small anyway.

## Whole modulator

- The operating point failed with every node at NaN. The set-reset latch that holds the bit is symmetric, so the operating point had no way to choose a state, and the clock generator's cross-coupled branches converged only by source stepping. The benches now start the bit at 0 (.ic) and give node sets for the clock phases (p2 at t = 0), the bias nodes and the integrator. Dynamic gmin stepping then converges at every corner in both ranges.
- 128-clock runs stop with "timestep too small" at a clock edge. ngspice names vin or range, nodes fed through a resistor, but at every failure examined the clock generator's slow delay chain was switching (a long, weak inverter charging its delay load, and the squaring inverter behind it). Just before one failure ngspice had taken a single 0.4 ns step across the whole edge cascade (clock generator, p1, comparator). First the delay loads were cap_cmim, whose model puts 55 mOhm in series with the plate; then NMOS and PMOS gate capacitors; then the weak delay devices went from the minimum width to 0.3 um. Each change ran the failing case past its failure point, but the failure came back elsewhere: in the last CI run, 15 of the 50 density conversions stopped, 9 of them at 85 C and 2 at tt in the slow range. Tolerances alone had only moved the failure as well (reltol = 5e-4 ran two cases to the end, and reltol = 5e-4 with chgtol = 3e-15 failed at another edge). A run that stops this way gives no figure and fails its row, and the rows stand on the pending list. After that CI run, two failing cases were rerun by hand with the bench's range pin changed. The tt slow-range case (90% input, stopped at 320 us) ran past its failure point both with 20 fF from range to ground and with range tied straight to its source, and the ss_1p08V_85C fast-range case (5% input, stopped at 26.9 us, ngspice naming vin) ran past it with the same 20 fF on range, with 50 fF on vin, and with both. The bench drives range through 1 kOhm into two small gates, a node of a few ps, which a real range line across the array, with its wire capacitance, is not. The benches were not changed and no CI run was made with that change, so the cause is a lead and not a finding; the next step is to give range and vin their wire capacitance and rerun every corner.
- With the wider delay devices the gap is 8.4 ns and the p1-to-p1d delay 3.2 ns at ff_1p32V_m40C (tt: 11.8 and 4.5 ns), and the clock generator takes 0.87 pJ a clock at tt.
- The vin node carries 10 fF for the pixel's output wire, which a real source follower drives.
- Starting from zero with a supply ramp takes about 30 us in the fast range before the integrator works: 100 nA charges the gate capacitance of the long mirror devices on vbn (about 4 pF) to 0.43 V, and the cascode and common-mode biases follow. The conversion benches therefore start from the operating point; the startup bench covers the ramp.
- In one mismatch sample, run with reltol = 1e-3, the held bit flipped when p1 fell, 4 ns into p2, and the measurement rejected the run. ngspice had stepped 0.4 ns across the whole p1 edge: its charge tolerance, chgtol, defaults to 10 fC, more than a logic node of a few fF holds, so the step control was blind on those nodes, and the set-reset latch landed in its other state. chgtol = 1e-15 prevents it but doubles the time points; reltol = 5e-4 with the default chgtol also ran that sample correctly, and the long transients use it.
- A 128-clock transient of the whole modulator (195 MOS devices) takes about 7 minutes of CPU at tt with reltol = 5e-4, against the plan's 60 s. The time points gather in the 20 ns after each clock edge, where the clock generator, the comparator and the switches all move; a larger maximum step saved nothing. Over 12 clocks at tt, reltol = 1e-3 and 1e-4 gave integrator outputs within 0.1 mV of each other, and 1e-4 took about twice as long. The 60 s budget is not met. The density bench has a 90-minute run limit, and `make test` runs ten simulations at once so that the ten density runs share one wave.

## Measurement

- The first noise estimate read 48 uV at tt and 85 C. It referred the OTA's sampled noise through the output divided by g, which counts the output's noise as charge. The charge that Cs carries away holds Cs times the noise across it, so the bench now takes .noise across the right plates of both Cs, which is already input-referred and includes the band limit of the p2 switches. The summing node itself overstated the cascodes' share, whose noise lies above that band.
