* haadelta modulator

.subckt modulator vin vrefp vrefn vcm iref range clk reset bit vdd vss

* bias, integrator and decision
Xbias iref range vbn vbcn vbp vbcp vdd vss bias
Xota sump sumn outp outn cmc vbn vbcn vbp vbcp vdd vss ota
Xcmfb outp outn vcm cmc vbn vdd vss cmfb
Xcmp outn outp pc bit bitb vdd vss comparator

* clock phases and feedback select
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clockgen
Xdac bit p2d selp selpb seln selnb vdd vss dacsel
Xrstb reset rstb vdd vss inverter
Xrst rstb rst vdd vss inverter

* decide in p1 outside reset, and clear the held bit in reset
* The comparator clock switches with p1, from the same p1b, so it adds no stage at the edge.
* With no decision in the reset clock, the bit latch is only ever set by the clear device.
Xpc p1b rst pc vdd vss nor2
* twice the latch's 0.6 um pull-up, so that it clears a held 1
XMclr bit rst vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* positive half: Cs samples vin in p1, moves to the selected reference in p2
Xsinp vin lp p1d p1db vdd vss tgate
Xsrpp vrefp lp selp selpb vdd vss tgate
Xsrnp vrefn lp seln selnb vdd vss tgate
* 200 fF: kT/C of both halves at 85 C with the capacitor 10% low
XCsp rp lp cap_cmim w=11.5u l=11.5u
Xs1p rp vcm p1 p1b vdd vss tgate
Xs2p rp sump p2 p2b vdd vss tgate
* Ci as three units of Cs, so that g = Cs/Ci = 1/3 tracks
XCip1 sump outn cap_cmim w=11.5u l=11.5u
XCip2 sump outn cap_cmim w=11.5u l=11.5u
XCip3 sump outn cap_cmim w=11.5u l=11.5u
Xrsp sump outn rst rstb vdd vss tgate

* negative half: same network, left plate held at vcm in both phases
Xs1dn vcm ln p1d p1db vdd vss tgate
Xs2dn vcm ln p2d p2db vdd vss tgate
XCsn rn ln cap_cmim w=11.5u l=11.5u
Xs1n rn vcm p1 p1b vdd vss tgate
Xs2n rn sumn p2 p2b vdd vss tgate
XCin1 sumn outp cap_cmim w=11.5u l=11.5u
XCin2 sumn outp cap_cmim w=11.5u l=11.5u
XCin3 sumn outp cap_cmim w=11.5u l=11.5u
Xrsn sumn outp rst rstb vdd vss tgate

* 150 fF output loads damp the hold phase and reset
XClp outp vss cap_cmim w=9.95u l=9.95u
XCln outn vss cap_cmim w=9.95u l=9.95u

* estimate wire loads between blocks and MIM bottom-plate capacitance to substrate
* The drawn OTA, DDA and comparator carry their own extracted wiring.
Cwsp sump vss 10f
Cwsn sumn vss 10f
Cwop outp vss 12f
Cwon outn vss 12f
Cwlp lp vss 6f
Cwln ln vss 6f
Cwrp rp vss 4f
Cwrn rn vss 4f
Cwp1 p1 vss 5f
Cwp1b p1b vss 5f
Cwpc pc vss 3f
Cwp1d p1d vss 5f
Cwp1db p1db vss 5f
Cwp2 p2 vss 5f
Cwp2b p2b vss 5f
Cwp2d p2d vss 5f
Cwp2db p2db vss 5f
Cwcmc cmc vss 3f
.ends modulator
