Design review
=============

The plan was reviewed twice before design work, by readers who had no part in
it and worked concrete cases through it by hand. Each fault that they could
show is listed here with its fix and with the test or run that covers it now.
"Not yet" names the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only the input pair was in the noise budget. Folding sources and sinks
       in weak inversion add thermal and PMOS flicker noise: 33 uV against
       22 uV.
     - serious
     - Folding sources and sinks in strong inversion with long channels;
       every OTA device in the budget; Cs of 200 fF.
     - noise bench at 85 C in both ranges at every corner, with each device
       group's share printed
   * - 2
     - Stability held only in p2. In p1 the feedback factor is 0.93 with a
       light load, so the crossover nears the folding pole (48 deg
       differential, 34 deg common mode); reset was 47 deg.
     - serious
     - Loop gain measured in p1, p2 and reset; 50 fF cap_cmim output loads;
       cascodes in weak inversion; 70 deg design target.
     - stability bench, least margin of the three states, both loops, both
       ranges, every corner
   * - 3
     - The common-mode margin was planned at exactly 60 deg and fell to
       58 deg with the capacitors 10% low.
     - serious
     - 70 deg design target, checked with both capacitor corners and both
       temperature ends.
     - stability bench at every corner (ff corners carry cap bcs)
   * - 4
     - Output branches of 100 nA slewed for 430 of 470 ns at the span ends,
       losing 0.7% of span.
     - serious
     - Output branches of 600 nA in the fast range, tail 600 nA.
     - density bench at 5% and 95% of span (span_error_pct) at every corner
   * - 5
     - Range switch at the bias diode with no leakage rule: 15 grounded units
       leak 8.9 nA each at ff and 85 C and cut every fast-range current to a
       fifth.
     - serious
     - Common gates and a long series switch in the drain of the 15 units,
       leaking under 1 nA at ff and 85 C.
     - density and ota_gain at ff_1p08V_85C in the fast range; bias_check
       bench prints every mirrored current in both ranges
   * - 6
     - The summing-node parasitic was 34 fF, but one input device alone adds
       about 62 fF in weak inversion.
     - minor
     - Cp of about 80 fF budgeted, input gate area near 20 um2.
     - stability and density benches, which simulate the real devices
   * - 7
     - CI time left out the planted faults and the real device count.
     - minor
     - Faults aimed at short benches; the 128-clock run timed at the
       slowest corner.
     - the 128-clock CPU time in the design notes
   * - 8
     - The power row covers the modulator only; the decimator's flops cost
       about 15 uW a pixel in the fast range.
     - minor
     - The decimator's power comes from the flow's power report and stands
       beside the modulator's in the datasheet; its accumulator clock is
       gated.
     - flow bench, power_uw from the flow's power report, in the
       datasheet beside the modulator's power
   * - 9
     - The 78 dB stretch is out of reach on the plan's own numbers.
     - minor
     - Printed as a stretch row from the start.
     - snr_stretch, printed by the model's snr bench in the slow range:
       77.98 to 78.53 dB in the CI run on 860d0a7, missed at
       ff_1p32V_m40C; three attempts with larger Cs are in the design
       notes
   * - 10
     - Reset did not fit the 1024-tap frame.
     - minor
     - Reset is the first clock of each frame, tap 0, of weight 0.
     - density and offset benches count N clocks after one reset clock;
       decimator testbench, which reads every frame out in the next tap 0
   * - 11
     - Gate tunnelling of the input devices integrates on the floating
       summing nodes in the slow range.
     - minor
     - Input gate area near 20 um2; the differential part counts in the
       leakage budget.
     - density bench at ff_1p08V_85C in the slow range; the model's
       droop fit (benches/droop.sp) at every corner
   * - R2.1
     - Dividing every current by 16 in the slow range takes the folding
       sources and sinks out of strong inversion; their gm/I rises and the
       slow-range noise reaches about 22.7 uV against 22 uV.
     - serious
     - Noise budgeted for each range; folding sources and sinks sized for
       their slow-range gm with more gate area at the same W/L.
     - noise bench in both ranges at every corner
   * - R2.2
     - Judging the density rows on the V_N-corrected estimate hides a
       failing ones-density: a 10% input with a +1.85% circuit error gives
       16 ones of 128 (2.5% error) but a corrected estimate within 1.85%.
     - serious
     - The density figures use ones/128 alone; the V_N correction serves
       only the offset and agreement estimates.
     - density post script; pytest case of this exact bitstream
   * - R2.3
     - Gating the accumulator clock with the bit blocks the readout and the
       clearing of a frame whose last bit is 0.
     - serious
     - A tap-0 signal from the coefficient generator enables the
       accumulator clock whatever the bit, and shifts in zeros.
     - decimator testbench, five of whose eight frames end on a 0 bit;
       planted fault readout_gate_enable, caught by logic_bench
   * - R3.1
     - Long transients stopped with "timestep too small" at clock edges, at
       high-impedance nodes that the edges kick through gate overlap (the
       node between the series PMOS devices of a NOR gate, a long delay
       inverter's output kicked above the supply): 15 of 50 density
       conversions gave no figure.
     - serious
     - 2 fF from every node to ground in the configuration, a clock
       generator of fast static stages, drivers and line loads on every
       bench-driven net, and a charge tolerance below the charge of a logic
       node. The last stops were NaN Newton iterates that ngspice keeps for
       every retry; Newton now converges to reltol = 1e-4.
     - density matrix of 50 conversions, its stops counted in the design
       notes; density, function_typical, function_corners and startup rows
       in CI
   * - R3.2
     - The clock generator was 64 of the 195 MOS devices, its L = 4 um
       stages into MOS-gate loads gave 11.8 ns gaps and slow edges, and it
       cost a third of the CPU of a conversion.
     - minor
     - Two NOR gates with four short delay inverters each and a chain of
       phase drivers: 44 devices, a 0.82 ns gap at tt and 0.55 ns at
       ff_1p32V_m40C.
     - clockgen_check, gaps at every corner with 0.5 ns and 5 ns input
       edges; clock_edges bench for the conversion at both edge rates
   * - R3.3
     - The bench drove range, reset and clk through resistors into a few
       small gates, and the references with no line capacitance, so the
       benches saw nodes of a few picoseconds that the array does not have.
     - minor
     - Logic buffers with 40 fF of line for range, reset and clk, 20 fF on
       vin behind the source follower's 100 kOhm, and 500 fF of row line on
       the references and vcm.
     - every modulator bench (benches/sources.spice, benches/clock.spice)
   * - R3.4
     - ota_gain was met by 0.9 dB at ss_1p08V_85C in the fast range and
       noise by 1.4 uV at ff_1p08V_85C in the slow range, before extraction
       adds wiring.
     - minor
     - Input devices at twice the output-branch current (900 nA folding
       sources), six tail fingers, longer DDA triode links and 150 fF output
       loads.
     - ota_gain and noise rows at every corner with the OTA, DDA and
       comparator extracted; ota configuration's own gain row
   * - R3.5
     - In the fast range at ff_1p08V_85C the OTA output common mode was
       still 21.9 mV off after 32 clocks of a supply ramp, from either rail.
       The folding-source and cascode biases (3 pF and 2 pF of gates) were
       each charged by one 100 nA branch, and the DDA's integrator wound up
       while the outputs sat at ground.
     - serious
     - Three bias units feed vbp and two feed vbcn, at the same current
       density.
     - startup row at every corner in both ranges
   * - R4.1
     - CI took 6,810 s on one landing, 390 s short of the 120-minute limit,
       and about 12 CPU-hours, nearly all in 80 conversions of 128 clocks;
       30 of them repeated the density bench's inputs in an agreement
       bench. JOBS was fixed at 10 on any machine, so on 2 cores each
       density run had a fifth of a core.
     - serious
     - The agreement is taken from the density bench's own conversions and
       the agreement bench is removed; JOBS follows the cores; the vbcp
       diode fault is aimed at the ota_gain row (a DC bench) in place of
       the snr row. The solver takes trtol = 50 with Newton still at
       reltol = 1e-4 (45% fewer iterations), the density and snr benches
       share one run of the step, droop and comparator benches at each
       corner, and the offset bench converts 16 clocks.
     - .ci/run in a fresh clone held to two cores (79 minutes), its wall
       time and CPU time in the design notes; cpu_budget on the pending
       list until a conversion meets its aim
   * - R4.2
     - About 80% of a conversion's time points lie 1 to 8 ns after a clock
       edge, in a cascade of about 30 gate transitions one after another:
       bench buffers, the generator's input buffer, a NOR, four delay
       inverters and four phase drivers a side, then the comparator, its
       buffers and latch, and the feedback select.
     - serious
     - The clock generator's gap is one slow ramp a side in place of four
       delay inverters (15% fewer iterations); each change is measured on
       the cost bench in points a clock, iterations a point and seconds a
       clock.
     - cost bench (benches/cost.sp, 17 clocks at 50.7% of span, tt, fast
       range); the design notes' table of changes
   * - R4.3
     - With clk through 300 Ohm with 2 ns edges, the held bit flipped in
       the first 0.36 ns step after the clock source's breakpoint in 3 of
       6 slow-range conversions, and one clock was wrong by up to 58 mV;
       the count of ones hid it.
     - serious
     - Every conversion of the density and offset benches is judged clock
       by clock: the change across each p1 and each p2 step's departure
       from g (vin - vref), against 2 mV. Reset clears the bit latch. The
       flip was accepted because ngspice's truncation test of the first
       step after a breakpoint is diluted by the long step before it; the
       benches put a breakpoint 2 ns before each clock edge.
     - hold, step, offset_hold and offset_step rows; the glitch test case;
       make drivers, recorded in the design notes
   * - R4.4
     - A user's deck with vin through 100 kOhm and clk through 100 Ohm with
       1 ns edges stopped with "timestep too small" at ff_1p32V_m40C in the
       slow range, 0.3 ns into a falling clock edge.
     - serious
     - Not removed. A stop is a Newton solve that turns NaN and every
       retry from its last iterate failing; the design notes record the
       cases that were run. The driver matrix counts stops, and a stopped
       row stays on the pending list.
     - make drivers, recorded in the design notes
   * - R4.5
     - The model was linear in vin and fitted its gain and offset at 30% of
       span, so the snr row could not see how the transistors' step
       changes across the span (+30 to -30 uV a step at ff_1p32V_m40C),
       and the agreement row's 144 uV was five times what 72 dB allows.
     - serious
     - The step law is fitted at 7, 31, 69 and 93% of span with an offset
       that moves with the input, a slew term and gain that varies with
       the output; the density bench prints the model's one-step error over
       every clock of its 10, 50 and 90% conversions.
     - step_error row (density bench); pytest case on a known bowed step
       law
   * - R4.6
     - A linearity figure from five conversions at simple fractions of the
       span measures the loop's orbit: at 50% the mean integrator voltage
       is anywhere within +-33 mV, and the leak then moves the corrected
       estimate by up to 37 uV.
     - serious
     - The judged figure is the one-step error, which no orbit moves; the
       straight-line residual of the corrected estimates is printed with
       the leak taken out, and not judged.
     - density bench
   * - R4.7
     - The stability, noise and OTA-gain benches used a hand copy of the
       switched-capacitor network, and Python held its capacitances as
       constants. The noise bench counted the OTA input gate twice
       (feedback factor 0.63 in place of 0.68) and took the p2 kT/C equal
       to p1's.
     - serious
     - One network subcircuit (circuits/network.spice) that the modulator
       and the loop benches instantiate; loops broken by double injection
       so that each gate loads its node once; p2 kT/C simulated (0.64 to
       0.71 of p1's); the model's leak fitted, not computed from
       constants.
     - stability, noise and ota_gain rows at every corner
   * - R4.8
     - The set-reset latch that holds the bit had no state after reset, so
       every deck needed .ic v(bit)=0.
     - minor
     - Reset clears the latch and keeps the comparator from deciding in
       the reset clock.
     - every bench, none of which sets an .ic on bit
   * - R4.9
     - No figure counts the decimator's power: 81.6 uW from the flow for a
       generator and a pixel at 20.48 MHz, at its worse Liberty corner,
       against a modulator of 4.84 uW at typical.
     - serious
     - The logic's power at the typical Liberty with the benches' own
       activity, and a pixel's total beside the power rows.
     - not yet: the tile's flow power report
   * - R4.10
     - Every pixel shifts its word out and clears it in the same tap 0, so
       pixels that share an output line lose every word but one.
     - serious
     - The tile's four words leave on one line during the next frame.
     - not yet: the tile's logic bench
   * - R4.11
     - A pixel source follower that sinks at most 100 nA leaves vin 106 mV
       high after a bit-1 clock and the integrator 35.5 mV wrong; 337 nA
       matched the benches' 100 kOhm.
     - minor
     - The least sink current, the charge a clock and the kick on vin in
       the datasheet.
     - not yet: the input-drive runs of the tile
