* startup: supply ramp with the OTA outputs started at either rail

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice
.csparam tcheck = {32.45*tclk}
.csparam tstop = {32.5*tclk}

* supply ramps over the half clock before the first edge
Vdd vdd 0 PWL(0 0 {tclk/2} {vdd})
Iref1 vdd iref1 100n
Iref2 vdd iref2 100n

* one modulator starts with both outputs at vss, the other at vdd
Xlow vin vrefp vrefn vcm iref1 range clk reset bit1 vdd 0 modulator
Xhigh vin vrefp vrefn vcm iref2 range clk reset bit2 vdd 0 modulator
Cbit1 bit1 0 5f
Cbit2 bit2 0 5f
.ic v(xlow.outp)=0 v(xlow.outn)=0 v(xhigh.outp)={vdd} v(xhigh.outn)={vdd}

.control
set num_threads=1
save xlow.outp xlow.outn xhigh.outp xhigh.outn vcm
tran 1n $&tstop 0 $&tmax uic
let cmlow_t = v(xlow.outp) + v(xlow.outn) - 2*v(vcm)
let cmhigh_t = v(xhigh.outp) + v(xhigh.outn) - 2*v(vcm)
meas tran cmlow find cmlow_t at=$&tcheck
meas tran cmhigh find cmhigh_t at=$&tcheck
let errlow = abs(cmlow)/2*1e3
let errhigh = abs(cmhigh)/2*1e3
echo "from vss: common-mode error $&errlow mV after 32 clocks"
echo "from vdd: common-mode error $&errhigh mV after 32 clocks"
let cm_error_mv = errlow
if errhigh > errlow
  let cm_error_mv = errhigh
end
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
