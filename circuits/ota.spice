* Folded-cascode OTA

.subckt ota inp inn outp outn cmc vbn vbcn vbp vbcp vdd vss

* Input pair and tail
* The tail takes its gate from the CMFB, so the common-mode loop sets the
* tail current to twice the difference of folding source and sink, 1.2 uA in
* the fast range, plus the cascode-bias current that XMBD returns into the tail.
XM1 dn inp tail vss sg13_lv_nmos w=14u l=1.4u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; weak inversion, 20 um2 for flicker against gate leakage and Cp
XM2 dp inn tail vss sg13_lv_nmos w=14u l=1.4u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; matched to XM1
XMT tail cmc vss vss sg13_lv_nmos w=0.15u l=0.5u m=6 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; six cmc-diode fingers, narrow to stay above leakage at ff 85 C in the slow range

* Input cascodes
* The input devices alone load the folding nodes with about 0.3 uS, which
* capped the gain near 62 dB at ff 85 C. vbci sits one long-diode drop above
* the tail, so the input devices keep 0.11 to 0.2 V at every corner and range
* whatever the input common mode. The 200 nA bias branch is needed for the
* operating point: with 50 to 100 nA on vbci the solver lost the operating
* point at ss -40 C.
XMC1 fn vbci dn vss sg13_lv_nmos w=14u l=1u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; weak inversion, source node pole far above the p1 crossover
XMC2 fp vbci dp vss sg13_lv_nmos w=14u l=1u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; matched to XMC1
XMBP vbci vbp vdd vdd sg13_lv_pmos w=0.8u l=22u m=2 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; two folding-source fingers, 200 nA
XMBD vbci vbci tail vss sg13_lv_nmos w=0.35u l=5u as=0.119p ad=0.119p ps=1.38u pd=1.38u ; strong inversion, one Vgs above the weak-inversion cascode

* Folding sources and sinks
* Sized for the slow range: at one sixteenth of the current the overdrive
* falls to about 60 mV and gm/I roughly triples, so each device has twice the
* gate area of the plan for its current at the same W/L. The output branch
* runs at 300 nA, which is the slew current per side and leaves the NMOS stack
* its headroom below a 0.4 V output at ss 85 C. The 900 nA folding sources
* give each input device 600 nA, twice the output branch: in weak inversion
* the gain goes with that ratio, and the larger gm_in refers the folding
* sources' and sinks' noise to the input at a quarter of the power.
XMP1 fn vbp vdd vdd sg13_lv_pmos w=0.8u l=22u m=9 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nine vbp-diode fingers, 900 nA
XMP2 fp vbp vdd vdd sg13_lv_pmos w=0.8u l=22u m=9 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matched to XMP1
XMN1 sn vbn vss vss sg13_lv_nmos w=0.35u l=38u m=3 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; three bias-unit fingers, 300 nA
XMN2 sp vbn vss vss sg13_lv_nmos w=0.35u l=38u m=3 as=0.119p ad=0.119p ps=1.38u pd=1.38u ; matched to XMN1

* Cascodes
XMP3 outn vbcp fn vdd sg13_lv_pmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; weak inversion, folding pole far above the p1 crossover
XMP4 outp vbcp fp vdd sg13_lv_pmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to XMP3
XMN3 outn vbcn sn vss sg13_lv_nmos w=30u l=4u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; weak inversion, long for output resistance at 0.1 V across it
XMN4 outp vbcn sp vss sg13_lv_nmos w=30u l=4u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; matched to XMN3

.ends ota
