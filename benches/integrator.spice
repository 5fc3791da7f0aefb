* Integrator stage for loop benches

* Integrator core with its feedback network
* Switch gates are tied to vdd or vss to hold one phase. The OTA input gates
* (gp, gn) and the DDA sense gates (dp, dn) are separate pins so that the
* bench can break either loop there. Cp is the summing-node estimate, input
* gate included, because the gate itself sits on the driven side of the break.
* A 1 GOhm resistor across each Ci gives the floating summing nodes and the
* outputs a DC level; it acts below 300 Hz only and exists in the bench alone.
* It replaces the 1 TOhm to vcm because the input gate current (tens of pA)
* would move a summing node held that way by volts.
.subckt stage gp gn sp sn outp outn dp dn vin vrefp vcm vbn vbcn vbp vbcp
+ p1 p1b p2 p2b rst rstb vdd vss
Xota gp gn outp outn cmc vbn vbcn vbp vbcp vdd vss ota
Xcmfb dp dn vcm cmc vbn vdd vss cmfb

* positive half, signal side
XCSP lp rp cap_cmim w=11.5u l=11.5u
XT1P rp vcm p1 p1b vdd vss tgate
XT2P rp sp p2 p2b vdd vss tgate
XT3P lp vin p1 p1b vdd vss tgate
XT4P lp vrefp p2 p2b vdd vss tgate
XCIP sp outn cap_cmim w=19.95u l=19.95u
XT5P sp outn rst rstb vdd vss tgate
CPP sp vss 80f
RDP sp outn 1g

* negative half, left plate held at vcm
XCSN ln rn cap_cmim w=11.5u l=11.5u
XT1N rn vcm p1 p1b vdd vss tgate
XT2N rn sn p2 p2b vdd vss tgate
XT3N ln vcm p1 p1b vdd vss tgate
XT4N ln vcm p2 p2b vdd vss tgate
XCIN sn outp cap_cmim w=19.95u l=19.95u
XT5N sn outp rst rstb vdd vss tgate
CPN sn vss 80f
RDN sn outp 1g

* output loads and comparator input
XCLP outp vss cap_cmim w=9.95u l=9.95u
XCLN outn vss cap_cmim w=9.95u l=9.95u
CCP outp vss 4f
CCN outn vss 4f
.ends stage
