* haadelta modulator

.include $ROOT/circuits/network.spice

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

* sampling and integrating capacitors with their switches
Xnet vin vrefp vrefn vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ selp selpb seln selnb rst rstb vdd vss network

* estimate wire loads between blocks
* The drawn OTA, DDA and comparator carry their own extracted wiring.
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
