* cost: one DC input through the whole modulator, 17 clocks after reset, for the solver's work per clock

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice

.include $ROOT/benches/dut.spice
.csparam tstop = {19.2*tclk}
.csparam vinput = {vin}

.control
set num_threads=1
save clk reset bit xmod.outp xmod.outn vin_src vrefp_src vrefn_src
alter vin dc = $&vinput
tran 1n $&tstop 0 $&tmax
rusage time traniter tranpoints
let outp = v(xmod.outp)
let outn = v(xmod.outn)
write convert.raw v(clk) v(reset) v(bit) outp outn v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
