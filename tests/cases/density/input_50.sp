input_50.sp: synthetic modulator run, 4 ones of 8, V_N -1.1102230246251565e-16
Vclk clk 0 PULSE(0 1.2 0 5e-09 5e-09 4.832812500000001e-07 9.765625e-07)
Vreset reset 0 PWL(0 1.2 9.815625e-07 1.2 9.865625e-07 0)
Vbit bit 0 PWL(0.0 0.0 1.958125e-06 0.0 1.963125e-06 1.2 2.9346875e-06 1.2 2.9396875e-06 0.0 3.91125e-06 0.0 3.91625e-06 1.2 4.8878125e-06 1.2 4.8928125e-06 0.0 5.864375e-06 0.0 5.869375e-06 1.2 6.8409375e-06 1.2 6.8459375e-06 0.0 7.817500000000001e-06 0.0 7.8225e-06 1.2 8.794062500000002e-06 1.2 8.799062500000001e-06 0.0)
Voutp outp 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.4666666666666667 2.44640625e-06 0.4666666666666667 2.45140625e-06 0.5 3.42296875e-06 0.5 3.42796875e-06 0.4666666666666667 4.3995312500000005e-06 0.4666666666666667 4.40453125e-06 0.5 5.37609375e-06 0.5 5.38109375e-06 0.4666666666666667 6.3526562500000005e-06 0.4666666666666667 6.3576562500000005e-06 0.5 7.32921875e-06 0.5 7.33421875e-06 0.46666666666666673 8.305781250000001e-06 0.46666666666666673 8.310781250000002e-06 0.5 8.794062500000002e-06 0.5 8.799062500000001e-06 0.49650000000000005)
Voutn outn 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.5333333333333333 2.44640625e-06 0.5333333333333333 2.45140625e-06 0.5 3.42296875e-06 0.5 3.42796875e-06 0.5333333333333333 4.3995312500000005e-06 0.5333333333333333 4.40453125e-06 0.5 5.37609375e-06 0.5 5.38109375e-06 0.5333333333333333 6.3526562500000005e-06 0.5333333333333333 6.3576562500000005e-06 0.49999999999999994 7.32921875e-06 0.49999999999999994 7.33421875e-06 0.5333333333333333 8.305781250000001e-06 0.5333333333333333 8.310781250000002e-06 0.49999999999999994 8.794062500000002e-06 0.49999999999999994 8.799062500000001e-06 0.5035)
Vvin vin_src 0 0.6
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
op
tran 2.44140625e-07 9.033203125000001e-06
write input_50.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
