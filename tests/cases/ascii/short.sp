short.sp: synthetic modulator run, 3 ones of 4, V_N -0.0026666666666667893
Vclk clk 0 PULSE(0 1.32 0 5e-09 5e-09 4.832812500000001e-07 9.765625e-07)
Vreset reset 0 PWL(0 1.32 9.815625e-07 1.32 9.865625e-07 0)
Vbit bit 0 PWL(0.0 0.0 1.958125e-06 0.0 1.963125e-06 1.32 4.8878125e-06 1.32 4.8928125e-06 0.0)
Voutp outp 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.45033333333333336 2.44640625e-06 0.45033333333333336 2.45140625e-06 0.4673333333333334 3.42296875e-06 0.4673333333333334 3.42796875e-06 0.4843333333333334 4.3995312500000005e-06 0.4843333333333334 4.40453125e-06 0.5013333333333334 4.8878125e-06 0.5013333333333334 4.8928125e-06 0.4978333333333334)
Voutn outn 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.5496666666666666 2.44640625e-06 0.5496666666666666 2.45140625e-06 0.5326666666666666 3.42296875e-06 0.5326666666666666 3.42796875e-06 0.5156666666666666 4.3995312500000005e-06 0.5156666666666666 4.40453125e-06 0.4986666666666666 4.8878125e-06 0.4986666666666666 4.8928125e-06 0.5021666666666667)
Vvin vin_src 0 0.7
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
op
tran 2.44140625e-07 5.126953125e-06
write short.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
set filetype=ascii
setplot op1
write short_ascii.raw
set appendwrite
setplot tran1
write short_ascii.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
