* agreement: the modulator at 10, 50 and 90% of span, 128 clocks after one reset clock

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice

.include $ROOT/benches/dut.spice
.csparam tstop = {130.2*tclk}

.control
set num_threads=1
save clk reset bit xmod.outp xmod.outn vin_src vrefp_src vrefn_src
foreach pct 10 50 90
  let vin = 0.4 + 0.4*$pct/100
  alter vin dc = $&vin
  echo "input {$pct}% of span at $&vin V"
  tran 1n $&tstop 0 $&tmax
  let outp = v(xmod.outp)
  let outn = v(xmod.outn)
  write input_{$pct}.raw v(clk) v(reset) v(bit) outp outn v(vin_src) v(vrefp_src) v(vrefn_src)
  destroy all
end
rusage time traniter tranpoints
.endc
.end
