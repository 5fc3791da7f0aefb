* Switched-capacitor network

.subckt network vin vrefp vrefn vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ selp selpb seln selnb rst rstb vdd vss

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

* estimate wire loads and MIM bottom-plate capacitance to substrate
* The OTA input gates are not estimated here: the drawn OTA carries them on sump and sumn.
Cwsp sump vss 10f
Cwsn sumn vss 10f
Cwop outp vss 12f
Cwon outn vss 12f
Cwlp lp vss 6f
Cwln ln vss 6f
Cwrp rp vss 4f
Cwrn rn vss 4f
.ends network
