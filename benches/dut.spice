* Modulator under test

* supply, reference current and the modulator, its bit loaded by a decimator flop
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xmod vin vrefp vrefn vcm iref range clk reset bit vdd 0 modulator
Cbit bit 0 5f

* start the bit latch in a defined state, as no noise resolves it in the operating point
.ic v(bit)=0

* guide the operating point: clock in p2, bias and integrator near their levels
.nodeset v(xmod.p1)=0 v(xmod.p1d)=0 v(xmod.p1b)={vdd} v(xmod.p1db)={vdd}
.nodeset v(xmod.p2)={vdd} v(xmod.p2d)={vdd} v(xmod.p2b)=0 v(xmod.p2db)=0
.nodeset v(xmod.vbn)=0.43 v(xmod.vbp)=0.62 v(xmod.vbcn)=0.42 v(xmod.vbcp)=0.6 v(xmod.cmc)=0.3
.nodeset v(xmod.outp)=0.5 v(xmod.outn)=0.5 v(xmod.sump)=0.5 v(xmod.sumn)=0.5
