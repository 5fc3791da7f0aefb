* Modulator bench sources

.param tclk = {range > 0.5 ? 1/1.024meg : 1/64k}
.csparam tclk = {tclk}
.csparam tmax = {tclk/40}

* range pin
Vrange range_src 0 {range*vdd}
Rrange range_src range 1k

* pixel source follower with its output wire, and references, with their source impedances
Vin vin_src 0 0.6
Rin vin_src vin 100k
Cvin vin 0 10f
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp 1k
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn 1k
Vcm vcm_src 0 0.5
Rcm vcm_src vcm 1k

* clock rises at tclk/2; reset covers clock 0 and falls with the edge of clock 1
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100
Vreset reset_src 0 PWL(0 {vdd} {1.5*tclk} {vdd} {1.5*tclk+1n} 0)
Rreset reset_src reset 100

.include $ROOT/circuits/modulator.spice
