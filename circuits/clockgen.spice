* Two-phase clock generator

.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* buffer the input clock
* a slow bench edge meets only these two gates, so p1 and p2 keep their own edge rate
XMNi clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPi clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNc clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPc clkp clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay the end of p2 by the non-overlap gap
* The gap is one slow ramp on q1 instead of a chain of delay inverters, because each
* gate that switches in series at a clock edge costs the simulator about eight time points.
* long, weak pull-down: with the capacitor below it sets about 0.9 ns at tt and 0.55 ns at ff_1p32V_m40C
XMN1q q1 p2db vss vss sg13_lv_nmos w=0.3u l=2.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum pull-up: q1 only has to rise before the next clock edge
XMP1q q1 p2db vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* about 10 fF, a linear load that holds the ramp steady against kicks from the gate behind it
XCq1 q1 vss cap_cmim w=2.6u l=2.6u

* request p1 once clk is high and the delayed p2 has ended
* the NOR squares the ramp, so every phase keeps a fast edge
XMN1a r1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1b r1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* four times the NMOS width, as two are in series
XMP1a m1 clkn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1b r1 q1 m1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* drive the right-plate phases
* each phase carries about 25 fF of switch gates, comparator clock and wire
XMN1c p1b r1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1c p1b r1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1d p1 p1b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1d p1 p1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* drive the left-plate phases two gates after the right-plate ones
* An inverter, so that no stack node floats through the phase and is kicked below ground.
XMN1e p1db p1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1e p1db p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1f p1d p1db vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1f p1d p1db vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* delay the end of p1 by the non-overlap gap
XMN2q q2 p1db vss vss sg13_lv_nmos w=0.3u l=2.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2q q2 p1db vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCq2 q2 vss cap_cmim w=2.6u l=2.6u

* request p2 once clk is low and the delayed p1 has ended
XMN2a r2 clkp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2b r2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2a m2 clkp vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2b r2 q2 m2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* drive the right-plate phases
XMN2c p2b r2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2c p2b r2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2d p2 p2b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2d p2 p2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* drive the left-plate phases two gates after the right-plate ones
XMN2e p2db p2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2e p2db p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2f p2d p2db vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2f p2d p2db vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends clockgen
