* Modulator bench clock

* clock rises at tclk/2
* a logic buffer drives 40 fF of line to the four pixels of a tile
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Xclk1 clk_src clk_n vdd 0 inverter
Xclk2 clk_n clk vdd 0 inverter
Cclk clk 0 40f

* mark each clock edge with a breakpoint 2 ns ahead, so that the step into the edge is short
* The truncation test of the first step after a breakpoint is divided by that step plus the one
* before it; after a 24 ns step it let a bit-latch flip through (design notes). Drives only Rbrk.
Vbrk brk 0 PULSE(0 1u {tclk/2-2n} 0.5n 0.5n {tclk/2-1n} {tclk})
Rbrk brk 0 1k
