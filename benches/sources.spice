* Modulator bench sources

.param tclk = {range > 0.5 ? 1/1.024meg : 1/64k}
.csparam tclk = {tclk}
.csparam tmax = {tclk/40}

* pixel source follower
* 100 kOhm is its output resistance; 20 fF is the bond and wire from the pixel tier
Vin vin_src 0 0.6
Rin vin_src vin 100k
Cvin vin 0 20f

* references and vcm
* 1 kOhm is the reference buffer's output; 500 fF is a 2.5 mm row line at 0.2 fF/um
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp 1k
Crefp vrefp 0 500f
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn 1k
Crefn vrefn 0 500f
Vcm vcm_src 0 0.5
Rcm vcm_src vcm 1k
Ccm vcm 0 500f

* range, reset and clk from logic buffers
* 40 fF is the line to the four pixels of a tile
Vrange range_src 0 {range*vdd}
Xrange1 range_src range_n vdd 0 inverter
Xrange2 range_n range vdd 0 inverter
Crange range 0 40f

* reset covers clock 0 and falls with the edge of clock 1
Vreset reset_src 0 PWL(0 {vdd} {1.5*tclk} {vdd} {1.5*tclk+1n} 0)
Xreset1 reset_src reset_n vdd 0 inverter
Xreset2 reset_n reset vdd 0 inverter
Creset reset 0 40f

.include $ROOT/circuits/modulator.spice
