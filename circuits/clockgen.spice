* Two-phase clock generator

.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* buffer the input clock
* a slow bench edge meets only these two gates, so p1 and p2 keep their own edge rate
XMNi clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPi clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNc clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPc clkp clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* request p1 once clk is high and p2d has fallen
XMN1a r1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1b r1 p2d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1a m1 clkn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1b r1 p2d m1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* delay the p1 request by the non-overlap gap
XMN1c a1 r1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1c a1 r1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1d b1 a1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1d b1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1e c1 b1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1e c1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1f d1 c1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1f d1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive the phases in a chain: p1b, p1, then p1db and p1d
* about 25 fF of switch gates, comparator clock and wire on each phase
XMN1g p1b d1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1g p1b d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1h p1 p1b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1h p1 p1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1i p1db p1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1i p1db p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1j p1d p1db vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1j p1d p1db vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* request p2 once clk is low and p1d has fallen
XMN2a r2 clkp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2b r2 p1d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2a m2 clkp vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2b r2 p1d m2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* delay the p2 request by the non-overlap gap
XMN2c a2 r2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2c a2 r2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2d b2 a2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2d b2 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2e c2 b2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2e c2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2f d2 c2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2f d2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive the phases in a chain: p2b, p2, then p2db and p2d
* about 25 fF of switch gates, comparator clock and wire on each phase
XMN2g p2b d2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2g p2b d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2h p2 p2b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2h p2 p2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2i p2db p2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2i p2db p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2j p2d p2db vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2j p2d p2db vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends clockgen
