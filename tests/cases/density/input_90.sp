input_90.sp: synthetic modulator run, 7 ones of 8, V_N 0.030933333333333392
Vclk clk 0 PULSE(0 1.2 0 5e-09 5e-09 4.832812500000001e-07 9.765625e-07)
Vreset reset 0 PWL(0 1.2 9.815625e-07 1.2 9.865625e-07 0)
Vbit bit 0 PWL(0.0 0.0 1.958125e-06 0.0 1.963125e-06 1.2)
Voutp outp 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.4397333333333333 2.44640625e-06 0.4397333333333333 2.45140625e-06 0.4461333333333333 3.42296875e-06 0.4461333333333333 3.42796875e-06 0.45253333333333334 4.3995312500000005e-06 0.45253333333333334 4.40453125e-06 0.4589333333333333 5.37609375e-06 0.4589333333333333 5.38109375e-06 0.4653333333333333 6.3526562500000005e-06 0.4653333333333333 6.3576562500000005e-06 0.47173333333333334 7.32921875e-06 0.47173333333333334 7.33421875e-06 0.4781333333333333 8.305781250000001e-06 0.4781333333333333 8.310781250000002e-06 0.4845333333333333 8.794062500000002e-06 0.4845333333333333 8.799062500000001e-06 0.4810333333333333)
Voutn outn 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.5602666666666667 2.44640625e-06 0.5602666666666667 2.45140625e-06 0.5538666666666667 3.42296875e-06 0.5538666666666667 3.42796875e-06 0.5474666666666667 4.3995312500000005e-06 0.5474666666666667 4.40453125e-06 0.5410666666666667 5.37609375e-06 0.5410666666666667 5.38109375e-06 0.5346666666666667 6.3526562500000005e-06 0.5346666666666667 6.3576562500000005e-06 0.5282666666666667 7.32921875e-06 0.5282666666666667 7.33421875e-06 0.5218666666666667 8.305781250000001e-06 0.5218666666666667 8.310781250000002e-06 0.5154666666666667 8.794062500000002e-06 0.5154666666666667 8.799062500000001e-06 0.5189666666666667)
Vvin vin_src 0 0.7616
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
op
tran 2.44140625e-07 9.033203125000001e-06
write input_90.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
