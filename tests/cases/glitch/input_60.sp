input_60.sp: synthetic modulator run, 5 ones of 8, V_N -0.006666666666666755
Vclk clk 0 PULSE(0 1.2 0 5e-09 5e-09 7.8075e-06 1.5625e-05)
Vreset reset 0 PWL(0 1.2 1.563e-05 1.2 1.5635000000000002e-05 0)
Vbit bit 0 PWL(0.0 0.0 3.1255e-05 0.0 3.126e-05 1.2 6.2505e-05 1.2 6.251e-05 0.0 7.813e-05 0.0 7.8135e-05 1.2 9.3755e-05 1.2 9.376e-05 0.0 0.00010938 0.0 0.000109385 1.2 0.00014063000000000001 1.2 0.000140635 0.0)
Voutp outp 0 PWL(0.0 0.5 2.34425e-05 0.5 2.3447500000000002e-05 0.46 3.90675e-05 0.46 3.9072499999999996e-05 0.4866666666666667 5.46925e-05 0.4866666666666667 5.4697499999999996e-05 0.5133333333333333 6.640625e-05 0.5133333333333333 6.641125e-05 0.5033333333333333 7.03175e-05 0.5033333333333333 7.03225e-05 0.4633333333333334 8.594249999999999e-05 0.4633333333333334 8.594749999999999e-05 0.49000000000000005 0.0001015675 0.49000000000000005 0.0001015725 0.45 0.00011719249999999999 0.45 0.00011719749999999999 0.4766666666666667 0.0001328175 0.4766666666666667 0.0001328225 0.5033333333333334 0.00014063000000000001 0.5033333333333334 0.000140635 0.49983333333333335)
Voutn outn 0 PWL(0.0 0.5 2.34425e-05 0.5 2.3447500000000002e-05 0.54 3.90675e-05 0.54 3.9072499999999996e-05 0.5133333333333333 5.46925e-05 0.5133333333333333 5.4697499999999996e-05 0.48666666666666664 6.640625e-05 0.48666666666666664 6.641125e-05 0.49666666666666665 7.03175e-05 0.49666666666666665 7.03225e-05 0.5366666666666666 8.594249999999999e-05 0.5366666666666666 8.594749999999999e-05 0.51 0.0001015675 0.51 0.0001015725 0.5499999999999999 0.00011719249999999999 0.5499999999999999 0.00011719749999999999 0.5233333333333333 0.0001328175 0.5233333333333333 0.0001328225 0.49666666666666665 0.00014063000000000001 0.49666666666666665 0.000140635 0.5001666666666666)
Vvin vin_src 0 0.64
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
op
tran 3.90625e-06 0.00014453125000000002
write input_60.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
