* step: 48 clocks with vin at 93, 7, 31 and 69% of span, for the step law

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice

.include $ROOT/benches/dut.spice
.csparam tstop = {50.2*tclk}

.control
set num_threads=1
save clk reset bit xmod.outp xmod.outn vin_src vrefp_src vrefn_src

* hold vin for 13, 15, 10 and 10 clocks, and move it in the middle of p2
* 93 and 7% of span each hold for about one cycle of the loop, so that the steps cover their whole orbits.
let t1 = 14.25*tclk
let t2 = 29.25*tclk
let t3 = 39.25*tclk
let t1e = t1 + 10n
let t2e = t2 + 10n
let t3e = t3 + 10n
alter @vin[pwl] = [ 0 0.772 $&t1 0.772 $&t1e 0.428 $&t2 0.428 $&t2e 0.524 $&t3 0.524 $&t3e 0.676 ]

tran 1n $&tstop 0 $&tmax
let outp = v(xmod.outp)
let outn = v(xmod.outn)
write step.raw v(clk) v(reset) v(bit) outp outn v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
