* Modulator bench clock

* clock rises at tclk/2
* a logic buffer drives 40 fF of line to the four pixels of a tile
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Xclk1 clk_src clk_n vdd 0 inverter
Xclk2 clk_n clk vdd 0 inverter
Cclk clk 0 40f
