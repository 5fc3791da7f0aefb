* power: modulator supply power after start-up, mid-span input

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice

.include $ROOT/benches/dut.spice
.csparam tstop = {12.5*tclk}
.csparam tfrom = {4.5*tclk}
.csparam vsupply = {vdd}

.control
set num_threads=1
save clk i(vdd)
tran 1n $&tstop 0 $&tmax
meas tran iavg avg i(vdd) from=$&tfrom to=$&tstop
let power_uw = -iavg*vsupply*1e6
echo "supply current $&iavg A over eight clocks"
echo "power_uw = $&power_uw"
.endc
.end
