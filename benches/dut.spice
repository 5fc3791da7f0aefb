* Modulator under test

* supply, reference current and the modulator, its bit loaded by a decimator flop
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xmod vin vrefp vrefn vcm iref range clk reset bit vdd 0 modulator
Cbit bit 0 5f

