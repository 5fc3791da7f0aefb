* Two-phase clock generator

.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* buffer the input clock
XMNin clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPin clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNbf clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPbf clkp clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* start p1 once clk is high and p2d has fallen
XMN1a go1 clkp mid1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1b mid1 p2db vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1a go1 clkp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1b go1 p2db vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay p1 by the non-overlap gap
* long weak devices into MOS gate loads set the gap; twice the minimum width, as minimum-width
* devices and MIM loads here stopped long transients with 'timestep too small'
XMN1c sa1 go1 vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1c sa1 go1 vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC1an vss sa1 vss vss sg13_lv_nmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC1ap vdd sa1 vdd vdd sg13_lv_pmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1d sb1 sa1 vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1d sb1 sa1 vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC1bn vss sb1 vss vss sg13_lv_nmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC1bp vdd sb1 vdd vdd sg13_lv_pmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* square up the slow edge
XMN1e e1 sb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1e e1 sb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1f f1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1f f1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive p1 and p1b
* sized for about 20 fF of tgate gates, comparator clock and wire
XMN1g p1 f1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1g p1 f1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1h p1b e1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1h p1b e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* delay p1d behind p1
* larger MOS gate loads keep the pair above 1 ns at ff and -40 C
XMN1i ta1 e1 vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1i ta1 e1 vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC1cn vss ta1 vss vss sg13_lv_nmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1cp vdd ta1 vdd vdd sg13_lv_pmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1j tb1 ta1 vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1j tb1 ta1 vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC1dn vss tb1 vss vss sg13_lv_nmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1dp vdd tb1 vdd vdd sg13_lv_pmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* square up the slow edge
XMN1k g1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1k g1 tb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1l h1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1l h1 g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive p1d and p1db
XMN1m p1d g1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1m p1d g1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1n p1db h1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1n p1db h1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* start p2 once clk is low and p1d has fallen
XMN2a go2 clkn mid2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2b mid2 p1db vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2a go2 clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2b go2 p1db vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay p2 by the non-overlap gap
XMN2c sa2 go2 vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2c sa2 go2 vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC2an vss sa2 vss vss sg13_lv_nmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC2ap vdd sa2 vdd vdd sg13_lv_pmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2d sb2 sa2 vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2d sb2 sa2 vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC2bn vss sb2 vss vss sg13_lv_nmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC2bp vdd sb2 vdd vdd sg13_lv_pmos w=0.6u l=0.55u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* square up the slow edge
XMN2e e2 sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2e e2 sb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2f f2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2f f2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive p2 and p2b
XMN2g p2 f2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2g p2 f2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2h p2b e2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2h p2b e2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* delay p2d behind p2
XMN2i ta2 e2 vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2i ta2 e2 vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC2cn vss ta2 vss vss sg13_lv_nmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2cp vdd ta2 vdd vdd sg13_lv_pmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2j tb2 ta2 vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2j tb2 ta2 vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC2dn vss tb2 vss vss sg13_lv_nmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2dp vdd tb2 vdd vdd sg13_lv_pmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* square up the slow edge
XMN2k g2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2k g2 tb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2l h2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2l h2 g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive p2d and p2db
XMN2m p2d g2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2m p2d g2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2n p2db h2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2n p2db h2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends clockgen
