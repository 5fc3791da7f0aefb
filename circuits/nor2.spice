* Two-input NOR

.subckt nor2 a b y vdd vss
XMNa y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNb y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the inverter's PMOS, as two are in series
* b (reset) sits at the supply end, so the stack node stays at vdd while a toggles the output
XMPb m b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPa y a m vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends nor2
