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
- The gain was 66.9 dB at ss_1p08V_85C in the fast range and 68.0 dB at ff_1p08V_85C in the slow range, too close to the 66 dB limit to leave room for the drawn blocks. At a 0.4 V output the strong-inversion sink needs 0.29 V at ss and 85 C, which pushes its cascode into triode (0.09 V across against a 0.13 V saturation voltage). Widening the bias unit to lower the sink's overdrive mended the fast range but cost 0.4 dB in the slow range, and was not kept. The folding sources now carry 900 nA, so each input device carries 600 nA, twice the 300 nA output branch. In weak inversion the gain goes with that ratio, so the least gain over +-0.2 V rose to 71.9 dB at every corner and range, and the noise fell from 20.5 to 18.2 uV at ff_1p08V_85C in the slow range, because the folding sources and sinks are referred to the input through twice the gm.
- The doubled tail current needed six tail fingers, which doubled the common-mode loop gain: the common-mode margin fell to 49 deg in p1 at ff_1p32V_m40C in the fast range, and the differential margin to 57 deg. The DDA's triode links are now twice as long (L = 24 um) and the output loads are 150 fF instead of 50 fF. The least margins are now 66.1 deg differential and 69.1 deg common mode.

## Switches, clock and comparator

- The first transmission gate (L = 0.2 um) peaked at 70 kOhm near 0.55 V at ss_1p08V_m40C and left 485 ppm of settling error. Minimum length is worse because of the kit's halo threshold bump. L = 0.3 um with a 0.7 um NMOS and a 1.5 um PMOS peaks at 23 kOhm and leaks less.
- The comparator kept its previous decision for inputs of 1 mV, because the NAND latch loaded the regenerating nodes differently in each state. Two inverters a side now isolate the latch.
- An input pair of 1 um2 a device gave about 6.7 mV of comparator offset (sigma). 2 um2 and latch devices of L = 0.3 um give about 4.8 mV, from 12 informal mismatch samples at tt.
- The transmission gate cannot drive its PMOS gate 0.4 V beyond its source at the top of the span: vdd - 0.8 V is 0.28 V at 1.08 V. Its leakage with 0.1 V across is 3.9 pA at ff_1p08V_85C, about 0.1 mV over 15.6 us on 600 fF, so the leakage rule's gate margin is not met there and the leakage is small anyway.

## Clock generator

- The first generator set its gap with L = 4 um inverters into MOS-gate loads. Its gap was 11.8 ns at tt, it was 64 of the modulator's MOS devices, and its slow edges took a third of the CPU of a conversion. One long transient stopped where the output of its L = 2 um delay inverter was kicked from 1.26 to 1.35 V, above the supply, by the squaring inverter behind it. The generator is now two NOR gates, each followed by four minimum-width delay inverters of L = 0.5 um that drive only their twins, and a chain of four phase drivers (44 devices). The gap is 0.82 ns at tt and 0.55 ns at ff_1p32V_m40C (clockgen_check), the same with 0.5 ns and 5 ns input clock edges, and p1d follows p1 by 0.17 ns at tt. Minimum-length delay stages gave only 0.29 ns at tt and 0.19 ns at ff_1p32V_m40C.
- The second generator (two NOR gates, four L = 0.5 um delay inverters and a chain of four phase drivers a side) put about 20 gate transitions in series at each clock edge, and each costs the simulator about eight accepted time points. A profile of the cost bench (17 clocks at 50.7% of span, tt_1p20V_27C, fast range) attributed 41% of the accepted points to the generator, 11% to the network's switches, 9% each to the comparator, the feedback select and the OTA. The gap is now one ramp a side: a 0.3/2.2 um inverter driven by p2db (or p1db) discharges about 10 fF of MIM capacitance, and the request NOR squares the ramp. p1 and p1d follow the request through inverters, with p1d two gates after p1. The generator has 32 MOS devices and two capacitors. Its least gap is 0.90 ns at tt and 0.53 ns at ff_1p32V_m40C, the same with 0.5 and 5 ns input edges, p1d follows p1 by 0.21 ns at tt, and the feedback select made no error (clockgen_check at every corner in both ranges). The crossings (benches/crossings.toml) gave least gaps of 0.59 to 1.48 ns with no stop.
- With p1d and p2d each driven by a NAND of the phase and its delayed inverse, the snr bench's step run at ss_1p08V_m40C in the fast range stopped with "timestep too small" at 7.324 us, where the clock source's edge starts; with `set ngdebug`, ngspice reported the solution as NaN in every attempt after that breakpoint, as in the earlier start-up stop. At the last accepted point the NAND's stack node sat at -0.118 V: both of its NMOS devices are off through the whole phase, and the falling inverse kicks the node below ground through gate overlap. The comparator clock's NOR held its PMOS stack node at 0.38 V through a PMOS passing a low level. Driving p1d and p2d from inverters, as before, and putting the NOR's reset input at the supply end ran the same deck through; either change alone did too, so one run cannot say which node caused the stop, and the stops of the whole run are counted instead. The inverters cost no more: 43,335 iterations on the cost bench against 43,440 with the NAND.
- Cheaper generators were tried on the cost bench and not kept. With the gap set by the NOR's own slow pull-up (19 to 21% fewer iterations), p1b fell in 330 to 370 ps against 115 ps, and a keeper or a squaring stage brought that only to 190 ps. Driving the left-plate phases in the same gate levels as the right-plate ones (24% fewer) opened the left plate's PMOS before the right plate's NMOS, and the 17-clock estimate moved by 0.32% of span.
- Clocking the comparator with pc = NOR(p2, rst), so that it decides in the gap once p2 has opened, took 5.5% fewer iterations on the cost bench, but the model fitted at ff_1p32V_m40C in the slow range then read 72.00 dB of SNR against 74.45 dB with pc = NOR(p1b, rst) (snr bench, same netlists otherwise), so it is not kept: the comparator decides in p1. A feedback select whose two outputs each come one gate after p2d and p2db (a NAND and a NOR a side, with p2db as a new port) saved only 1% and was not kept.

| Cost bench (benches/cost.sp), tt_1p20V_27C, fast range, 19.2 periods | Newton iterations | Accepted points a clock | Iterations a point | Seconds a clock | Estimate |
|---|---|---|---|---|---|
| previous netlists, with reset clearing the bit latch | 50,907 | 581 | 3.28 | 2.81 | 50.7108% |
| ramp generator, p1d and p2d from NAND gates | 43,440 | 487 | 3.29 | 2.34 | 50.7184% |
| ramp generator, p1d and p2d from inverters (kept) | 43,335 | 492 | 3.27 | 1.75 | 50.7095% |
| (not kept) comparator clocked by NOR(p2, rst) | 41,055 | 468 | 3.28 | 1.75 | 50.7168% |
| (not kept) reltol = 2.5e-4 on the previous netlists | 37,537 | 418 | 3.40 | 1.86 | 50.7111% |
| (not kept) trtol = 10 on the previous netlists | 46,546 | 516 | 3.35 | 2.27 | 50.7111% |
| (not kept) trtol = 20, present netlists | 32,317 | not counted | 3.51 | 1.43 | 50.7099% |
| (not kept) trtol = 30, present netlists | 28,482 | not counted | 3.58 | 1.22 | 50.7100% |
| trtol = 50, present netlists | 23,846 | 248 | 3.71 | 0.88 | 50.7100% |
| trtol = 50 and a breakpoint 2 ns before each clock edge (kept) | 24,639 | 267 | 3.62 | 1.24 | 50.7100% |
| (not kept) trtol = 100, present netlists | 19,093 | not counted | 3.88 | 0.80 | 50.7106% |
| (not kept) reltol = 1e-3, present netlists | 20,261 | not counted | 3.62 | 0.85 | 50.7080% |
| (not kept) trapezoidal integration, present netlists | 32,405 | not counted | 3.42 | 1.32 | 50.7081% |

The trtol rows were run on 2026-12-22 on the same deck with its generated netlist, six runs at once, with reltol = 1e-4 and chgtol = 2e-15 kept, so Newton converges as tightly as before and only the truncation-error tolerance widens. trtol = 50 takes 45% fewer iterations, and the 17 bits, the largest hold (0.040 mV) and the largest step departure (0.037 mV) are those of trtol = 7, with V_N within 11 uV. A whole `signoff run` of signoff/haadelta.toml with trtol = 50 (on 8 cores, 2026-12-22) then took 25.4 minutes and 165 minutes of CPU time, and found one wrong clock: at ff_1p32V_m40C in the fast range, 10% of span, the held bit flipped at 7.3244 us, in the first step after the clock source's breakpoint, while clk was still low (the next item under Whole modulator gives the cause). The benches now mark each clock edge with a breakpoint 2 ns ahead (benches/clock.spice and benches/clock_edges.sp), which costs 3% more iterations on this deck and ran a 9-clock deck of that case through with the same bits as trtol = 7; trtol = 50 is kept with it. The 'Seconds a clock' of the last two rows were taken with eight and nine other runs on the machine. The same deck at ss_1p08V_m40C took 46,170 iterations with trtol = 7.

Accepted points are those written to the raw file; ngspice's own count of time points, which the iterations a point divide, includes the points that it rejected. Seconds are ngspice's analysis time, which moved by up to 15% between two runs of one netlist as the machine's load changed, so the iterations are the measure. With the ramp generator, 128-clock conversions at five inputs (6.7, 10.7, 50.7, 89.3 and 93.3% of span) in the fast range agreed with the previous netlists within 0.0076% of span at tt_1p20V_27C and 0.0036% at ss_1p08V_m40C, with the same counts of ones, and took 15.6% fewer iterations. Power at tt was unchanged (0.442 and 4.858 uW).

## Whole modulator

- The operating point failed with every node at NaN. The set-reset latch that holds the bit is symmetric, so the operating point had no way to choose a state, and every deck needed .ic v(bit)=0; without it the latch could settle mid-rail (0.64 V at ff_1p32V_m40C). Reset now clears the latch through an NMOS on bit, twice the width of the latch's pull-up, and the comparator makes no decision in the reset clock, so the clear device never fights it. No bench sets an .ic on bit.
- At ss_1p08V_m40C, a deck with the clock generator and the feedback select alone, or the whole modulator without node sets, lost its operating point: the first direct Newton iteration of the sparse solver gave NaN on every node, gmin and source stepping then failed, and the transient operating point left the integrator outputs at 0.29 V. The off devices at -40 C leave nodes between two of them (the NOR stacks) with well under 1e-13 S. Skipping that first iteration (option noopiter, so gmin stepping starts at once) converges at every corner in both ranges with no node sets, and the configuration sets it; the KLU solver converged too but breaks .noise. The benches' node sets are gone.
- Long transients stopped with "timestep too small" at clock edges: 15 of the 50 density conversions of the first netlists. The configuration now puts 1 fF from every node to ground (cshunt = 1e-15), the least wiring that any drawn node has, the clock generator has fast edges, and the bench-driven nets have their drivers and line loads (benches/sources.spice, benches/clock.spice). The density matrix on these schematics then stopped in 2 of 50 conversions, both on a rising clock edge while the comparator regenerated from a near-zero input: ss_1p08V_85C in the fast range at 50% of span (58.111 us, 6 ns after the edge) and ff_1p32V_m40C in the slow range at 5% of span (1.89844 ms). In both, the last accepted points show the latch outputs still near mid-rail (0.37 to 0.47 V on the falling side) while the first buffer inverter and the set-reset latch input switched. The ff_1p32V_m40C stop came at the same instant with the KLU solver and with second-order Gear, so it is not the solver's pivoting, and 2 fF from every node ran it through. Twenty-four comparators held at inputs from 1 mV down to 1 pV for 20 clocks did not stop at either corner, so a near-zero input alone does not cause it. With chgtol = 2e-15 and the OTA, DDA and comparator extracted one device a finger, the matrix ran all 50 conversions with no stop, each at the ideal count (run of 2026-12-21). The model's step bench then stopped once, at ss_1p08V_m40C in the slow range with 0.52 V in, 6 ns after the clock edge inside the reset clock: the comparator was regenerating from a near-zero input (outa 0.544 V, outb 0.457 V) and both of its first buffer stages were at mid-rail. 2 fF from every node, reltol = 1e-4, chgtol = 1e-15, trtol = 1 or a maximum step of tclk/400 each ran that case through, and twenty inputs from 0.41 to 0.79 V over the first three clocks gave no stop with either 1 or 2 fF. As 0.1 fF had left 6 stops over the density matrix and 1 fF none, and 2 fF had also run the ff_1p32V_m40C stop above through, the configuration now puts 2 fF on every node, still no more than a drawn node carries; the model's snr bench then ran at all five corners in both ranges with no stop.
- In a mismatch sample run with reltol = 1e-3, the held bit flipped when p1 fell. ngspice had stepped 0.4 ns across the whole p1 edge: its charge tolerance, chgtol, defaults to 10 fC, more than a logic node of a few fF holds, so the step control was blind on those nodes. On the present netlists reltol = 1e-3 (and 5e-4 with trtol = 20) again took one 0.65 ns step across the clock-edge cascade and showed the bit changing before the clock pin rose. reltol = 5e-4 gives the same 32 bits as 1e-4 and 2e-5 at 0.5731 V at tt in the fast range, with V_N of -20.003, -20.008 and -20.107 mV.
- With 5 ns edges on the clock pin (the clock_edges bench, slow range, ff_1p08V_85C, 0.5731 V), the conversion read 46.9% of span against 43.3% with 0.5 ns edges. The set-reset latch that holds the bit flipped in single time steps of 0.6 ns while the slow clock ramp was the only thing moving, before p1 rose, and the feedback select then took the wrong reference at the end of p2d. The latch nodes hold 2 to 8 fC, below the default chgtol, so the step control did not watch them. Over 13 clocks, chgtol of 5e-15, 2e-15, 1e-15 and 1e-16 all gave the same bits and V_N within 0.5 mV, and the default did not. chgtol = 2e-15, just below the charge of a 2 fF logic node, is set once in the configuration with reltol = 5e-4. On a 32-clock fast-range conversion with the drawn blocks it costs 8% more CPU than the default and gives the same bits; chgtol = 1e-15 cost 75% more.
- The measurement refused the 5 ns run even after that, because the bit changed while the clock pin was at 0.37 V, below half supply: the clock generator's input inverter switches there. The check now refuses a bit change only while clk is below a fifth of the supply, and a pytest case holds both sides of that level.
- Starting from zero with a supply ramp takes about 15 us in the fast range before the integrator works: 100 nA charges the gate capacitance of the long mirror devices on vbn (about 4 pF), and the cascode and common-mode biases follow. The conversion benches therefore start from the operating point; the startup bench covers the ramp.
- The startup bench missed its row at ff_1p08V_85C in the fast range with 21.9 mV, from either rail, in the CI run of 2026-12-21 (the other nine cases 0.3 to 6.6 mV). vbp carries about 3 pF of folding-source gates and vbcn 2 pF of cascode gates, and each was charged by one 100 nA branch, so the bias was still settling after 25 us. While the OTA outputs sat near ground, the DDA's integrating node x wound up to the supply, and it was still unwinding at the 32nd clock. Three units now feed vbp and two feed vbcn, at the same current density, for 0.36 uW more in the fast range at tt. The same case then read 1.5 mV, and the fast range at the other four corners 0.3 to 1.8 mV. A DDA integrating capacitor of 50 fF in place of 200 fF gave 4.1 mV on its own and 1.3 mV with the faster bias, so it was left at 200 fF.
- In the last CI run of 2026-12-21 a 128-clock conversion took 363 to 455 s of ngspice analysis time at the five corners, with ten runs at once on 8 cores (density 363 to 427 s, agreement 390 to 455 s; the slowest were tt_1p20V_27C and ss_1p08V_m40C in the slow range), and the whole of CI took 74 minutes. The run before it, with one more long simulation beside it, took 435 to 548 s a conversion and 89 minutes in all. What stands between these and the goals is the count of time points around each clock edge, described below, and the 100 long runs that the rows need.
- A 128-clock conversion with the drawn blocks took 13 to 15 minutes of ngspice analysis time in a density matrix run on 2026-12-21, ten runs at once on 8 cores with one device a finger, against the plan's 60 s. signoff's extraction lists every finger and dummy as a device, so the three drawn blocks grew from 65 to 149 devices, and a 32-clock conversion took 1.56 times as long as with the schematics. haadelta.merge now joins the parallel fingers of that extraction into one device with m and leaves out the shorted dummies (signoff checks the result against the schematic and Magic's capacitance): the same 32 clocks gave the same bits and V_N within 7 uV in 36% less CPU. What remains is the time points: they gather in the 4 ns after each clock edge, where about twenty gate transitions of the clock generator, the comparator and the feedback select follow one another. Removing the generator's whole delay chain saved only a quarter of the Newton iterations, a maximum step of tclk/10 saved 6%, and looser tolerances gave wrong edges (above). Each iteration costs about 2 ms for the modulator and its bench buffers.
- In the CI run of 2026-12-21, with 2 fF on every node, the startup run at ff_1p32V_m40C in the fast range stopped with "timestep too small" at 7.324 us, exactly where the clock source's 1 ns edge starts. The last accepted points, 24 ns apart, show every node moving smoothly (the OTA outputs still settling from the supply ramp at 0.86 V, the DDA's sense nodes, the summing nodes), and nothing kicked. Newton then failed at every step size down to 3e-20 s from an accepted point, so the trouble is in the first step after the source's breakpoint and not in a moving node. 1 fF or 3 fF on every node, reltol = 1e-4, chgtol = 1e-15, trapezoidal integration, trtol = 1 or a maximum step of 4 ns each ran the case through; xmu = 0.4 did not. With 1 fF the case read 0.34 mV. Every other transient of that CI run had no stop: 50 density conversions, 30 agreement conversions, 20 offset samples, the model's 20 step and 20 droop runs, the comparator staircases and the other nine start-up cases. The row stays on the pending list until a change removes the stop from the whole run and not from this case alone.
- That start-up stop is a NaN, not a kicked node. With `set ngdebug`, ngspice reports the solution as NaN in the attempts after the clock source's breakpoint at 7.324 us (at vin, the first node that it checks), and the matrix dump after the stop holds NaN. As ngspice's source reads, its transient loop starts each retry from the last Newton iterate, and the OSDI models (the kit's PSP) take no predicted voltages, so once one iterate is NaN every smaller step fails as well, down to 3e-20 s. Paused at the breakpoint and resumed with the clock held low, or with its edge 5 ns later, the run went on; with a 0.5 or 2 ns edge, a 1.30 V swing, or the edge 0.1 or 0.5 ns later, it stopped at the same point. Each of these ran some cases through and left others stopped: a maximum step of tclk/80, 1 kOhm and 20 fF between the clock source and its first buffer, a 4x second clock buffer, a behavioural first clock buffer, and a reference current that cannot pull iref above the supply. To count stops rather than judge one case, six variants of the same case (the supply through 10 Ohm, with or without 1 pF, 100 Ohm, 4 fF on every node, tclk/80) were run at ff_1p32V_m40C in the fast range. At reltol = 5e-4 all six stopped: three 0.3 ns into a falling clock edge, one at a rising edge's breakpoint, one 0.4 ns into a rising edge and one during the supply ramp. The 1 pF variant stopped at the same instant with tclk/40 and tclk/80. At 2.5e-4 two stopped, and at 1e-4 one (100 Ohm, at 7.324 us); trtol = 2 at 5e-4 left the same two as 2.5e-4, and trtol = 1 did not run those two through. reltol = 1e-4 had also run the start-up stop, the step bench's stop and the crossing's stop through, so the configuration now converges Newton to reltol = 1e-4. Earlier runs had found the same 32 bits at 5e-4, 1e-4 and 2e-5 (see above). The start-up case cost 1.7 times the CPU of reltol = 5e-4 (426 to 448 s against 222 to 287 s for the runs of the same deck that finished at 5e-4).
- The CI run on commit 860d0a7 of 2026-12-21, with reltol = 1e-4, had no stop in any transient and ended SIGNOFF PASS. A 128-clock conversion took 728 to 862 s of ngspice analysis time in the density bench and 562 to 682 s in the agreement bench, ten runs at once on 8 cores, about twice the 363 to 455 s of the run at reltol = 5e-4, and the whole of .ci/run took 126 minutes against 74. The figures moved little: the density counts were the same, the model SNR moved by up to 0.6 dB (worst 77.98 dB against 77.71 dB), agreement by up to 0.004% of span, and the start-up case that had stopped read 0.32 mV.
- The CI run on commit 4169947 of 2026-12-21, on the same netlists, gave the same values as the run on 860d0a7, had no stop, and took 97 minutes and 12.0 hours of CPU time. A 128-clock conversion took 508 to 603 s of ngspice analysis time in the density bench and 471 to 582 s in the agreement bench, ten runs at once on 8 cores.
- The KLU solver in place of Sparse 1.3 (`klu` in the solver options; the log then reads "Using KLU as Direct Linear Solver") ran one 128-clock conversion at tt_1p20V_27C in the fast range at 0.6 V in 521 s of ngspice analysis time, against 526 s for Sparse 1.3 with the two runs side by side on 2026-12-21, and gave the same bits and V_N within 1 uV. The matrix of the modulator is too small for the solver to matter: the time goes into the PSP device evaluations, about 107000 time points at 4.9 ms each. KLU also breaks .noise, so it is not used.
- `make frame` ran one 1024-clock frame at tt_1p20V_27C in the fast range at 0.6 V (50% of span) on 2026-12-21, with reltol = 5e-4, 1 fF on every node and the drawn blocks extracted: 512 ones of 1023 clocks, a corrected estimate of 50.009% and a decimated word of 50.0004% of span, in 2545 s of ngspice analysis time while ten other runs shared the 8 cores.

- The CI run on commit 782717a of 2026-12-22, in a fresh clone with an empty HOME on 8 cores, exited 0 in 44 minutes with 17,543 s of user CPU time (4.9 hours), against 97 minutes and 12.0 hours on 4169947. ota, cmfb and comparator ended SIGNOFF PASS, and haadelta SIGNOFF OPEN (spec 19 of 23 items in 2520 s, faults 3 of 3 in 29 s against 395 s before). A 128-clock conversion took 219 to 256 s of ngspice analysis time in the density bench with eight runs at once. The savings come from the agreement bench's 30 conversions, now taken from the density bench, the vbcp diode fault aimed at the DC gain bench, and the ramp clock generator. The one stop was offset sample 16. Its values.csv equals, value for value, that of a `signoff run` of the same configuration made just before it on the same netlists. The run was not made under two cores: spread over two cores, its CPU time alone would take about 147 minutes, against the 100 minutes that a 2-core CI must meet.

- `make drivers` converted four inputs (7.3, 31.1, 69.1 and 92.7% of span) with four clock drivers (the benches' two logic inverters, and a source through 100 Ohm with 1 ns edges, 300 Ohm with 2 ns edges and 1 kOhm with 5 ns edges), in the slow range at ff_1p08V_85C and ss_1p08V_m40C and in the fast range at ss_1p08V_m40C, on the netlists of commit 782717a on 2026-12-22: 48 conversions of 128 clocks. 47 ran through with no wrong clock. Their largest change across a p1 was 0.63 mV and their largest step departure 0.81 mV, both at 7.3% of span with 1 kOhm and 5 ns at ss_1p08V_m40C in the fast range, against tens of mV for a wrong clock. For each input the four drivers gave corrected estimates within 0.003% of span of one another. One conversion stopped: ss_1p08V_m40C in the slow range, 1 kOhm with 5 ns edges, 7.3% of span, "timestep too small" at 1.30469 ms, where the clock source's rising edge starts. The first try of the buffered runs at ff_1p08V_85C timed out after 30 minutes while a full `signoff run` held all eight cores, and it ran through when repeated alone.
- `make drivers` was run again on 2026-12-22 with trtol = 50 and the clock-edge breakpoints (the netlists and options of commit ec167e8), as 48 single-input runs six at once on cores that .ci/run was not using. 46 ran through with no wrong clock: the largest change across a p1 was 0.56 mV and the largest step departure 0.72 mV, and at each input the four drivers gave corrected estimates within 0.0054% of span of one another. Two stopped with "timestep too small", both at ss_1p08V_m40C in the slow range with clk through 1 kOhm and 5 ns edges: at 31.1% of span at 1.01563 ms, inside a falling clock edge, and at 69.1% of span at 1.22656 ms, where a rising edge starts. A first run with trtol = 50 before the clock-edge breakpoints, stopped after 28 of the 48 to free the cores, had one stop in the same driver and corner (7.3% of span, 2 ns into a falling edge at 468.75 us) and no wrong clock.

## Drawn blocks

- The OTA's output cascodes drawn as four 7.5 um fingers lost 7 dB of extracted gain at tt in the fast range (81.8 to 74.7 dB): the narrow fingers need about 30 mV more gate drive, which pulled the sink drains from 0.27 to 0.24 V, towards triode. They are drawn as single 30 um fingers. The sinks sit only 20 to 30 mV above their knee, so any change to the cascodes' width must be checked on the extracted gain.
- The first symmetric comparator had about -1.4 mV of offset in its extraction, and its own bench failed 22 to 36 of 72 decisions at +-1 mV. Couplings of a few hundredths of a fF turn into 10 to 15 mV/fF of offset here. The clock risers moved to Metal5, the crossing stubs were matched, and a longer Metal3 arm on x1 balances the rest; the extracted trip point is now within -0.4 to +0.1 mV at every corner and input common mode.
- M1.e asks 0.22 um of space beside Metal1 wider than 0.3 um over a run of more than 1 um. In the OTA, the sinks' ring merges with the ground rail into wide metal, and the generator leaves 0.185 um between the ring and the bottom dummy's gate strip, over 17 um on each side of the centre strap. The kit's KLayout deck does not report it: the strip, the strap, the ring and the rail are one polygon, and its M1.e check measures between polygons. Metal1 fills the gap, on vss like both sides, and stops 0.3 um short of the strap. With that 0.3 um the extracted netlist that the benches simulate is unchanged by the fill, to the last digit that Magic writes, so the figures of the last signoff run stand for this layout; no gap, or 0.6 or 0.9 um, moves vbn's capacitance to vss by 0.1 to 0.2 aF.
- The ota_gain bench's servo had a gain of 1e6, so ctl settled only once the output error was under a picovolt, and the operating point failed on the extracted OTA at the ss corners. A gain of 1e4 still holds the output within about 10 uV of the target.

## Mismatch of the comparator and the DDA

`make mismatch` printed these from 20 samples at tt_1p20V_27C on the extracted blocks (run of 2026-12-21), for the model to use; no row judges them. The comparator's trip point had a mean of 0.04 mV and a sigma of 3.28 mV (-5.3 to +6.5 mV). The DDA's common-mode error at zero differential output, in the fast range, had a mean of 1.5 mV and a sigma of 4.0 mV (-4.5 to +10.1 mV).

## Model

- The model's SNR hardly moves with finite gain. At tt in the fast range, with the other parameters as fitted there, a leak of 1e-3 a clock (63 dB) cost 0.4 dB and 3e-3 (54 dB) cost 2.6 dB, because the straight-line fit takes out the gain error and what is left is a bowed error of a few microvolts. Only a leak of 5e-3 (49 dB) took it below 72 dB (68.5 dB). Output-cascode bias slips in the bias block (the vbcn diode 3 um long, 1 um long or 4.2 um wide, the vbcp diode 2 um long) left 57 to 64 dB of gain, so none of them could be the planted model fault. The planted fault is the vbcp diode drawn 40 um wide: 50.2 dB at zero output at ss_1p08V_85C in the fast range, whose model SNR then falls from 79.2 to 71.5 dB; in the CI run of 2026-12-21 it took three of the ten cases below 72 dB, the lowest 69.1 dB at ss_1p08V_m40C in the fast range.
- The noiseless loop alone gives about 78 dB on the 100-input grid, not the 92 dB that the ideal model reads. Inputs at simple fractions of the span (3/4 of span is one) put the integrator exactly on the comparator threshold every few clocks, and floating-point rounding settles every tie the same way, so the ideal model hides a quantization error that any noise, even 1 nV a clock, exposes (-127 uV at 3/4 of span). The noise budget of 17.4 uV leaves this out. The pytest case that expected the noise-only closed form within 1.5 dB at 200 uV a clock misses by 6.2 dB and stays in as a listed miss.
- The stretch SNR of 78 dB in the slow range is missed at ff_1p32V_m40C, 77.98 dB in the CI run on 860d0a7 (78.13 to 78.53 dB at the other four corners). Of the 312 uV of white noise a clock fitted there, kT/C of both halves is 269 uV and the OTA's sampled noise 156 uV, most of it from the two folding sources (86 uV each), which sit in weak inversion in the slow range. With that corner's fitted gain and offset, the model reads 81.16 dB at 1 nV a clock for each of five seeds, and 77.4 to 78.7 dB with the fitted noise over the same five seeds. Three attempts with larger capacitors were recorded on 2026-12-21, the first two as runs of the snr bench at ff_1p32V_m40C in the slow range, each fitting the model from its own transistor benches:
  - Cs and Ci 1.5 times larger, 300 fF and 900 fF: 81.28 dB, with 266 uV a clock.
  - Cs and Ci doubled, 400 fF and 1200 fF: 82.22 dB, with 237 uV a clock.
  - Cs of 300 fF through the whole CI run on 96bced5 (below).
- A run that scaled Cs and Ci by 1.5 in the modulator and the loop benches but left the noise bench's sampling network at 200 fF read 80.31 dB at the same corner, although its white noise fell only to 307 uV: the new gain and offset had moved the loop's quantization pattern, not the noise.
- The CI run on 96bced5, with Cs of 300 fF, ended SIGNOFF PASS in 109 minutes, with the stretch met at all five corners (lowest 78.33 dB at ff_1p08V_85C), the noise row at 16.5 uV and no stopped transient. It is not kept, because the transistors lost linearity that the model does not see. The agreement row rose from 0.036% to 0.204% of span. At 10% of span the transistors' corrected estimate read 9.80% at tt_1p20V_27C in the slow range and at ff_1p32V_m40C in the fast range, against 10.02 and 10.03% with 200 fF. At tt_1p20V_27C in the slow range, every step towards vrefp at 10% of span (V from about +10 to -120 mV) ended 8 to 12 mV beyond its target and came back by about 9 mV in the next clock, a net -2 mV a step, while the steps at 50 and 90% of span stayed within 1 mV of the fitted line. At ss_1p08V_m40C in the fast range, 27 steps at 10% of span were off by up to 19 mV, and the step bench's fit itself moved (gain 0.340, offset -0.78 mV), so the model read 49.80% at 50% of span. With 200 fF, every step of the agreement runs at these corners, at ff_1p32V_m40C in the fast range and at ff_1p08V_85C in the slow range was within 0.5 mV. That step moves 108 fC with 300 fF against 72 fC; at the output branch's current (300 nA in the fast range, a sixteenth of it in the slow range) that charge takes about 360 of the 470 ns of p2 (5.8 of 7.5 us) to slew, by charge over current, not from a simulated slew time. The model's step bench converts at 30% of span, where the step is smaller, so the model SNR is blind to this error. Cs stays 200 fF. A larger Cs needs a larger output-branch current in both ranges, and doubling Cs would take about 480 of the 470 ns at the same current.
- The figure that a run prints comes from one noise seed, and 100 inputs leave it a scatter of about a dB. The model was run again with seeds 1 to 8 on the parameters that the CI runs on 860d0a7 and 96bced5 fitted in the slow range. With 200 fF the corners' means were 77.3 to 78.1 dB (lowest seed 76.0 dB at ff_1p08V_85C). With 300 fF they were 77.7 dB at tt_1p20V_27C, 77.9 dB at ff_1p08V_85C and 78.9 to 80.9 dB at the other three (lowest seed 76.7 dB at tt_1p20V_27C). The stretch that the run on 96bced5 met with seed 1 was therefore within that scatter, not a margin.
- The loop's own quantization error sets most of the rest. With the gain and offset that the run on 96bced5 fitted at tt_1p20V_27C in the slow range, and 1 nV a clock, the model reads 79.2 dB, about 13 uV on the 100-input grid; which inputs fall near a tie moves with the gain and offset of each corner (81.2 dB at ff_1p32V_m40C with 200 fF). In that run the .noise bench gave 239 uV a clock of kT/C and 158 uV of sampled OTA noise there. With the white noise cut to 168 uV a clock, about the OTA's share alone, as if Cs were infinite, the model still read 78.0 to 79.2 dB over the eight seeds (mean 78.7 dB). A stretch met at every seed therefore needs less OTA noise in the slow range as well as a larger Cs, and a larger Cs needs more output-branch current in both ranges (above). No further attempt was made.
- The model was linear in vin and fitted its gain and offset from twelve clocks at 30% of span. At ff_1p32V_m40C in the slow range each conversion's own step law had an offset of +30, +6, -23 and -30 uV a step at 5, 50, 72.5 and 95% of span, which the snr row could not see. The step bench now holds vin at 93, 7, 31 and 69% of span for 13, 15, 10 and 10 clocks in one transient, and the law has an offset that tilts and bows with the input, a slew and a skew term in the charge q = vin - vref, a swing term in V_(k-1) and the leak, all fitted by least squares; no capacitance is held in the Python. At tt_1p20V_27C in the fast range the fit gave a gain of 0.333279, a leak of 7.67e-5, and slew and skew that together take 399 uV off a 7% step towards vrefp.
- A step that slews towards vrefp is still settling when the next hold begins: about 0.74 mV of it comes back within a tenth of a period after the next edge. A law fitted on voltages read at the foot of the rising edge left 186 uV rms of residual and read 68.27 dB of SNR, because each step then depended on the one before. The step fit and the one-step error read V at the end of each hold instead, where the fitted dependence on the step before is about zero.
- When the comparator decides on a V within about 0.2 mV of its threshold, the following large step's error doubles (-145 against -73 uV at 7% of span). At 10% of span the loop lands near zero every ten clocks, so this sets most of the -6.1 uV mean one-step error there, and that figure still depends a little on the orbit.
- With the fitted law, the snr bench at ff_1p32V_m40C in the slow range read 74.8 dB (seeds 2 and 3: 74.1 and 75.8 dB), against 77.98 dB in the last CI run with the linear model. The noiseless model's line error there is -50 uV at 5% and +35 uV at 95% of span, an extrapolation of the law from 7 and 93%.
- In the run of signoff/haadelta.toml on the kept netlists (commit 782717a's circuits), the snr row read 71.57 dB at ff_1p08V_85C in the slow range against 72 dB, and 73.4 to 78.8 dB in the other nine cases. With that corner's fitted parameters, the model reads 75.08 dB with slew and skew set to zero and 71.57 dB as fitted; noiseless, 87.5 and 74.8 dB. So the slew and skew terms, which describe steps towards vrefp at the low end of the span that fall short while the OTA slews, cost 3.5 dB there. They are steady from one netlist to the next (-2.91e-3 and 1.50e-3 with the NAND-driven and the inverter-driven left-plate phases alike), while the offset, tilt and bow moved and took the figure from 73.06 to 71.57 dB. The noise seed moves it as much: seeds 2, 3 and 4 read 72.51, 73.82 and 73.48 dB. The same run's transistor conversions at that corner deviate from a straight line by -19.3, +5.2, -9.2 and -6.5 uV at 5, 10, 90 and 95% of span (the 50% point, +29.8 uV, is the orbit), and the model agrees with them within 0.0008% of span at 10, 50 and 90%. The row is open on the pending list with this figure. More slew current in the slow range is the likely fix: the slow range's supply power is 0.44 uW against its 1.5 uW limit. It is not tried yet.
- One of the twenty offset samples (sample 16, tt_1p20V_27C, fast range) stopped with "timestep too small" at 5.371 us, where the clock source's rising edge starts, and ngspice reported the solution as NaN in every attempt after that breakpoint. Unlike the NAND stop, no node was out of the rails at the last accepted point, and nothing moved but the slow bias and the held comparator nodes. Both stops of this work, and the start-up stop of an earlier run, came at the first step after a rising edge of the clock source that followed a stretch of steps at the maximum step of tclk/40. The cause inside ngspice or the OSDI models is not found. The row and the two project rows on the same sample are open on the pending list.
- The wrong clock of the trtol = 50 run (ff_1p32V_m40C, fast range, 10% of span, 7.3244 us) was read node by node on a 9-clock deck. The step before the clock source's breakpoint was 23.3 ns long; in the first step after it, 0.26 ns, the bit latch inside the comparator went from bit = 0 to 1.03 V and bitb to 0.14 V, and the feedback select followed, while both latch inputs (sa and sb) stayed at the supply within 13 mV and the first bench inverter had not switched. That step is about ten times the latch's time constant (a few fF against some 200 uS at that corner), so the step's equation has the latch's other state near its solutions, and Newton settled there. ngspice's truncation test of the first step after a breakpoint divides the change by the sum of that step and the one before, so after a 23 ns step it reads the flip about ninety times too small; with trtol = 7 it still rejected it, with trtol = 50 it did not. MIM capacitors of 10 or 20 fF on bit and bitb did not remove the flip; a breakpoint 2 ns before each edge, so that the step into the edge is under about 1 ns, did.
- The stops are a different failure: ngspice reports NaN in every attempt after one Newton solve fails, because it retries from that solve's last iterate and the kit's PSP model, compiled for OSDI, limits no voltage. The offset sample 16 deck (6 clocks) reproduces its stop; the last accepted point lies exactly on the clock source's breakpoint at 5.37109375 us. itl4 = 30 or 100 did not run it through. To count stops, the start-up bench at ff_1p32V_m40C in the fast range was run with the supply through 10 Ohm, 10 Ohm and 1 pF, or 100 Ohm, 4 fF on every node, a maximum step of tclk/80, and as is, each at trtol = 7, 30 and 50: 2, 1 and 3 of the six stopped, all with the supply through a resistor. With the clock source made smooth (tanh of a sine, no breakpoints), all nine supply-through-resistor cases stopped, eight of them at about 1.94 us, where a 24 ns step met the start of the second clock's falling edge, so a breakpoint is not needed for a stop: a long step into a switching event is enough. Of the same stopped cases and the sample 16 deck, 1 pS on every node (rshunt = 1e12) left 13 of 16 stopped, and the MIM capacitor's 55 mOhm series resistor taken out left 6 of 8. With the breakpoint 2 ns before each edge, 3 of 7 of the stopped cases still stopped (one during the supply ramp at 91 ns, two within 0.4 ns of a clock edge). The benches' ideal supply stops far less often: one long transient in about a hundred in each CI run.
- A `signoff run` of signoff/haadelta.toml with trtol = 50 and the clock-edge breakpoints, on 8 cores on 2026-12-22 (the netlists and options of commit ec167e8), took 26.1 minutes and 165 minutes of CPU time, against 44 minutes and 4.9 CPU-hours for the whole of .ci/run on 782717a. It had no wrong clock. One transient stopped: at ss_1p08V_m40C in the fast range, the density conversion at 95% of span, at 1.470 us, 5.4 ns after the first clock edge after reset, while the comparator regenerated from the integrator that reset had left at zero (its outputs near 0.5 V, time steps grown to 0.23 ns). The same case ran through in the run with trtol = 50 and no clock-edge breakpoints, which stopped nowhere but flipped one bit; offset sample 16 now runs through. The six rows that the density bench measures have no figure at that case and are on the pending list. In the same run the snr row read 71.68 dB at ff_1p08V_85C in the slow range, against 72.19 dB in the run without the breakpoints and 71.57 dB with trtol = 7: the step-law fit moves by that much with the time steps. A 4-clock deck of the stopped conversion, run again with a source of 0.2, 2 or -2 mV in series with the comparator's outn input, ran through each time: the first decision after reset is made on an integrator that reset left at zero, so the comparator regenerates from its own mismatch alone in every conversion. One deck cannot tell that cause from any other small change that moves a stop, but stops during that regeneration were seen before (above); a first decision on a defined input (for example Ci released one phase before it, so that the first p2 integrates vin - vrefn) is the circuit change left to try.
- The density and snr benches fitted the same step, droop and comparator benches at every corner, 500 modulator clocks twice over. They now share one run of them: the first bench to reach the fit runs them under a file lock in the run's spec/fits folder, keyed by the corner's header, its netlist and the decks, and the other reads the parameters that it wrote. The offset bench converts 16 clocks in place of 32, which the corrected estimate needs no more of at a 5 mV offset; its twenty samples read -5.31 to +5.42 mV at 3 sigma in that run, against -5.09 to +5.14 mV from nineteen samples of 32 clocks.
- `make convert VIN=0.6` alone on 2026-12-22 (tt_1p20V_27C, fast range, nothing else running) took 137 s of ngspice analysis time, 46,970 time points and 170,750 Newton iterations, against 231 s, 91,167 points and 298,408 iterations with trtol = 7; the plan asks 60 s and this step about 120 s.
- .ci/run on a fresh clone of commit ec167e8 with an empty HOME, held to two cores by `taskset -c 0,1` (so JOBS was 2), exited 0 on 2026-12-22 after 78.7 minutes, with 9,196 s of user and 30 s of system CPU time. ota, cmfb and comparator ended SIGNOFF PASS and haadelta SIGNOFF OPEN (spec 16 of 23 items in 4,587 s, faults 3 of 3 in 14 s, lock 2 of 2). Its values.csv and every density log equal those of the 8-core run above. Only the density decks print ngspice's analysis time; their fifty conversions took 7,163 s. For about the first 24 minutes the make drivers runs held six of the other cores.
- .ci/run on a fresh clone of commit d518aef (the OTA's Metal1 fill for M1.e), set up the same way, exited 0 on 2026-12-24 after 83.1 minutes, with 9,820 s of user and 50 s of system CPU time; nothing else ran on its two cores. ota, cmfb and comparator ended SIGNOFF PASS and haadelta SIGNOFF OPEN (spec 16 of 23 items in 4,848 s, faults 3 of 3, lock 2 of 2), with the same figures and the same stopped density conversion at 1.47017 us as the run of ec167e8.

## Measurement

- The datasheet plot script stopped on the CI run's values.csv, because it took every row and the offset row holds two values at one place (mean less and plus 3 sigma). It now reads only the power rows, the only ones it plots from that file.
- The first noise estimate read 48 uV at tt and 85 C. It referred the OTA's sampled noise through the output divided by g, which counts the output's noise as charge. The charge that Cs carries away holds Cs times the noise across it, so the bench now takes .noise across the right plates of both Cs, which is already input-referred and includes the band limit of the p2 switches. The summing node itself overstated the cascodes' share, whose noise lies above that band.
- The loop benches used a hand copy of the switched-capacitor network (one Ci, an 80 fF Cp, 4 fF for the comparator, 1 GOhm across Ci), and a trial once scaled Cs in the modulator but not in the noise bench. The network is now one subcircuit, circuits/network.spice, which the modulator and the stability, noise and ota_gain benches instantiate. The cost bench gave the same bits, V_N and iteration count with the modulator split this way.
- The old noise bench counted the OTA input gate twice, once in the 80 fF Cp that stood for it and again as the real gate on the same node. An AC probe of the summing node in p2 at tt and 85 C gave 52 fF (slow range) and 61 fF (fast range) of gate and 26 fF of network beyond Cs and Ci, so Cp is 78 and 88 fF and the feedback factor 0.683 and 0.676, against 0.634 and 0.629 in the old bench.
- The p2 kT/C had been taken as equal to p1's. Simulated with the network held in p2, it is 0.64 to 0.71 of p1's variance (7.35 against 8.89 uV at ff_1p08V_85C in the slow range), and the noise row fell by 0.3 to 0.7 uV at every corner; the model's white noise now sums the simulated p1 and p2 kT/C.
- The stability bench breaks each loop with a 0 V source and a current source beside it, and takes the loop gain from a voltage and a current injection (double injection), so the OTA gates stay on the summing nodes and the DDA gates on the outputs. On a test loop the result matched the true loop gain, where voltage injection alone was 1.67 times off; on the network, voltage injection alone read 85.9 deg for the differential margin in p1 against 71.9 deg. With the real network the common-mode margin fell from 64.3 to 61.5 deg at tt_1p20V_27C in the slow range, below the 70 deg design target at three corners in that range (61.5, 62.3 and 66.2 deg). The row holds, but with 1.5 deg of margin.
