input_10.sp: synthetic modulator run, 1 ones of 8, V_N -0.02666666666666675
Vclk clk 0 PULSE(0 1.2 0 5e-09 5e-09 4.832812500000001e-07 9.765625e-07)
Vreset reset 0 PWL(0 1.2 9.815625e-07 1.2 9.865625e-07 0)
Vbit bit 0 PWL(0.0 0.0 1.958125e-06 0.0 1.963125e-06 1.2 2.9346875e-06 1.2 2.9396875e-06 0.0)
Voutp outp 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.49333333333333335 2.44640625e-06 0.49333333333333335 2.45140625e-06 0.5533333333333333 3.42296875e-06 0.5533333333333333 3.42796875e-06 0.5466666666666666 4.3995312500000005e-06 0.5466666666666666 4.40453125e-06 0.54 5.37609375e-06 0.54 5.38109375e-06 0.5333333333333333 6.3526562500000005e-06 0.5333333333333333 6.3576562500000005e-06 0.5266666666666667 7.32921875e-06 0.5266666666666667 7.33421875e-06 0.52 8.305781250000001e-06 0.52 8.310781250000002e-06 0.5133333333333334 8.794062500000002e-06 0.5133333333333334 8.799062500000001e-06 0.5098333333333334)
Voutn outn 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.5066666666666667 2.44640625e-06 0.5066666666666667 2.45140625e-06 0.44666666666666666 3.42296875e-06 0.44666666666666666 3.42796875e-06 0.4533333333333333 4.3995312500000005e-06 0.4533333333333333 4.40453125e-06 0.45999999999999996 5.37609375e-06 0.45999999999999996 5.38109375e-06 0.4666666666666666 6.3526562500000005e-06 0.4666666666666666 6.3576562500000005e-06 0.4733333333333333 7.32921875e-06 0.4733333333333333 7.33421875e-06 0.48 8.305781250000001e-06 0.48 8.310781250000002e-06 0.48666666666666664 8.794062500000002e-06 0.48666666666666664 8.799062500000001e-06 0.49016666666666664)
Vvin vin_src 0 0.44
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
op
tran 2.44140625e-07 9.033203125000001e-06
write input_10.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
