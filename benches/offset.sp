* offset: modulator estimate at mid-span over 16 clocks, one mismatch sample a run

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice

.include $ROOT/benches/dut.spice
.csparam tstop = {18.2*tclk}

.control
set num_threads=1
save clk reset bit xmod.outp xmod.outn vin_src vrefp_src vrefn_src
tran 1n $&tstop 0 $&tmax
let outp = v(xmod.outp)
let outn = v(xmod.outn)
write offset.raw v(clk) v(reset) v(bit) outp outn v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
