* clock_edges: one DC input with the clock pin driven from a source, as a user's deck may

.include $ROOT/benches/sources.spice

* drive clk straight from a source with edges of tedge, through rclk into the tile line
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src clk {rclk}
Cclk clk 0 40f

* mark each clock edge with a breakpoint 2 ns ahead, so that the step into the edge is short
* The truncation test of the first step after a breakpoint is divided by that step plus the one
* before it; after a 24 ns step it let a bit-latch flip through (design notes). Drives only Rbrk.
Vbrk brk 0 PULSE(0 1u {tclk/2-2n} 0.5n 0.5n {tclk/2-1n} {tclk})
Rbrk brk 0 1k

.include $ROOT/benches/conversion.spice
.end
