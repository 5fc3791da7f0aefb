* Common-mode feedback amplifier

.subckt cmfb outp outn vcm cmc vbn vdd vss

* Degenerated input pairs
* Each input device has its own tail and a triode link to its partner. The
* tails are two units in series, because a single unit changes its current
* by 1.3 % for 50 mV at 6 nA, and the pair that sees the high output moves its
* tail by that much more than the other pair. That asymmetry read as a common
* mode error of 6 mV at 0.2 V differential output in the slow range.
XMTA1 sa1 vbn ta1 vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; upper tail unit, two strings of 50 nA
XMUA1 ta1 vbn vss vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; lower tail unit
XMTA2 sa2 vbn ta2 vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; as XMTA1
XMUA2 ta2 vbn vss vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; as XMUA1
XMTB1 sb1 vbn tb1 vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; as XMTA1
XMUB1 tb1 vbn vss vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; as XMUA1
XMTB2 sb2 vbn tb2 vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; as XMTA1
XMUB2 tb2 vbn vss vss sg13_lv_nmos w=0.35u l=38u m=2 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; as XMUA1
XMRA sa1 vdd sa2 vss sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 700 kOhm, holds the fast-range cm crossover near 5 MHz with the doubled OTA tail
XMRB sb1 vdd sb2 vss sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XMRA
XMA1 na outp sa1 vss sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; moderate inversion in the fast range, lower gm/I for cm margin
XMA2 nb vcm sa2 vss sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XMA1
XMB1 nb vcm sb2 vss sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XMA1
XMB2 na outn sb1 vss sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XMA1

* Loads and proportional path
* XMMA copies twice the sensed current into the cmc diode, more than the tail
* needs at any corner; the integrator below removes the excess.
XMLA na na vdd vdd sg13_lv_pmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, pole at na far above the cm crossover
XMLB nb nb vdd vdd sg13_lv_pmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps the vcm side at the same drain voltage
XMMA cmc na vdd vdd sg13_lv_pmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2:1 copy of the sensed current
XMD cmc cmc vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; one finger of the OTA tail, 1:6

* Integral path
* x integrates the difference of the na and nb currents, so the loop settles
* where the two pairs balance and the output common mode equals vcm whatever
* the mirror ratios, leakage and range. XMG steals the excess of XMMA from
* the cmc diode. XMG and XMF are sized so that x and nf sit within about
* 50 mV of each other, which keeps the Vds of both copy pairs matched.
XMEA nf na vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one eighth of the na current, long for output resistance
XMEB x nb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XMEA
XMF nf nf vss vss sg13_lv_nmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, keeps nf above 0.1 V at ff 85 C in the slow range
XMFM x nf vss vss sg13_lv_nmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XMF
XMG cmc x vss vss sg13_lv_nmos w=0.15u l=15u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, leaks well under 1 nA at ff 85 C
XCX x vss cap_cmim w=11.5u l=11.5u ; 200 fF, integrator zero a decade below the cm crossover

.ends cmfb
