* droop: integrator held in p1 for one slow-range period after reset

.include $ROOT/benches/sources.spice

* clock rises at tclk/2 and stays high, so Ci floats after reset falls
Vclk clk_src 0 PWL(0 0 {tclk/2} 0 {tclk/2+1n} {vdd})
Xclk1 clk_src clk_n vdd 0 inverter
Xclk2 clk_n clk vdd 0 inverter
Cclk clk 0 40f

.include $ROOT/benches/dut.spice
.csparam thold = {1.5*tclk + 1u}
.csparam tstop = {1.5*tclk + 1u + 15.625u}

.control
set num_threads=1
save xmod.outp xmod.outn
tran 10n $&tstop 0 100n
let held = v(xmod.outn) - v(xmod.outp)
write droop.raw held
meas tran vstart find held at=$&thold
meas tran vend find held at=$&tstop
let droop_mv = 1000*(vend - vstart)
echo "held integrator moves $&droop_mv mV over 15.625 us"
.endc
.end
