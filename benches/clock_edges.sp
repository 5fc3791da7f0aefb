* clock_edges: one DC input with the clock pin driven from a source, as a user's deck may

.include $ROOT/benches/sources.spice

* drive clk straight from a source with edges of tedge, through rclk into the tile line
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src clk {rclk}
Cclk clk 0 40f

.include $ROOT/benches/conversion.spice
.end
