* Clocked comparator

.subckt comparator inp inn clk bit bitb vdd vss

* tail switch
XMNt tail clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* 2 um2 each for a few mV of offset, no larger to limit the gate charge that kicks back
XMNi1 x1 inp tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNi2 x2 inn tail vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled latch
* longer than minimum so that its own mismatch adds little offset
XMNl1 outa outb x1 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNl2 outb outa x2 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPl1 outa outb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPl2 outb outa vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset every node high while clk is low
* x1 and x2 are reset too, so no charge from the last decision is left to skew the next
XMPr1 outa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPr2 outb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPr3 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPr4 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer the latch outputs
* the set-reset latch loads its inputs differently in each state, so it is kept off the
* regenerating nodes to avoid a hysteresis of several mV
XMNa1 na outa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPa1 na outa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNa2 sa na vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPa2 sa na vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNb1 nb outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPb1 nb outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNb2 sb nb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPb2 sb nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold the decision through the low phase
* outa falls when inp is above inn, which sets bit
XMNs1 bit sa mids1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNs2 mids1 bitb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPs1 bit sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPs2 bit bitb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNs3 bitb sb mids2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNs4 mids2 bit vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPs3 bitb sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPs4 bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends comparator
