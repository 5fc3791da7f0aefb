* Bias generator

.subckt bias iref range vbn vbcn vbp vbcp vdd vss

* Reference diode of 16 units
* A unit carries 100 nA in the fast range and 6.25 nA in the slow range, at
* the current density of the OTA sinks.
XMU0 iref vbn vss vss sg13_lv_nmos w=0.35u l=38u as=0.119p ad=0.119p ps=1.38u pd=1.38u ; bias unit, 0.25 V overdrive at 100 nA at tt
XMU1 units vbn vss vss sg13_lv_nmos w=0.35u l=38u m=15 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; the 15 switched units

* Range switch
* The switch is split in two with a keeper between, because the unit drains
* fall to vss when it opens: XMS1 then has vdd on one side and vbn on the
* other, so its gate sits a full vbn below its source. XMS2 leaks from the
* keeper into the units only, which the reference never sees.
XMI1 rangeb range vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter, static load only
XMI2 rangeb range vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter
XMS1 iref rangeb mid vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, 94 nA in the slow range with little drop
XMS2 mid rangeb units vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMS1
XMK mid rangeb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeper, only supplies the XMS2 leakage

* Gate link
* vbn and iref are the same node at DC; a conducting device joins the two
* pins and filters vbn against the mirror gates.
XMR iref vdd vbn vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; some 100 kOhm, carries no DC current

* PMOS folding-source bias
* vbp carries the gates of twenty folding-source fingers, about 3 pF. With
* one unit the supply-ramp start-up took 30 us at ff 85 C in the fast range,
* as long as the 32 clocks that the start-up row allows.
XMN1 vbp vbn vss vss sg13_lv_nmos w=0.35u l=38u m=3 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; three bias units, slews vbp at 300 nA
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=22u m=3 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; three folding-source fingers, 0.25 V overdrive at 100 nA each at tt

* Cascode biases
* The vbcn diode tracks vbn, so the sinks sit just above the knee of their
* output curve at every corner (0.24 V at ss -40 C, 0.3 V at ff 85 C).
XMP2 vbcn vbp vdd vdd sg13_lv_pmos w=0.8u l=22u m=2 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; two folding-source fingers, 200 nA to charge the 2 pF of cascode gates
XMN2 vbcn vbcn vss vss sg13_lv_nmos w=0.42u l=30u m=2 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long diode about 20 mV below vbn, sinks 20 to 30 mV above their knee
XMN3 vbcp vbn vss vss sg13_lv_nmos w=0.35u l=38u as=0.119p ad=0.119p ps=1.38u pd=1.38u ; one bias unit
XMP3 vbcp vbcp vdd vdd sg13_lv_pmos w=0.4u l=20u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; long diode, 0.3 V across the folding sources

.ends bias
