offset.sp: synthetic modulator run, 4 ones of 8, V_N 0.013333333333333197
Vclk clk 0 PULSE(0 1.08 0 5e-09 5e-09 7.8075e-06 1.5625e-05)
Vreset reset 0 PWL(0 1.08 1.563e-05 1.08 1.5635000000000002e-05 0)
Vbit bit 0 PWL(0.0 0.0 3.1255e-05 0.0 3.126e-05 1.08 6.2505e-05 1.08 6.251e-05 0.0 7.813e-05 0.0 7.8135e-05 1.08 9.3755e-05 1.08 9.376e-05 0.0 0.00010938 0.0 0.000109385 1.08 0.000125005 1.08 0.00012501 0.0 0.00014063000000000001 0.0 0.000140635 1.08)
Voutp outp 0 PWL(0.0 0.5 2.34425e-05 0.5 2.3447500000000002e-05 0.4658333333333333 3.90675e-05 0.4658333333333333 3.9072499999999996e-05 0.49833333333333335 5.46925e-05 0.49833333333333335 5.4697499999999996e-05 0.5308333333333334 7.03175e-05 0.5308333333333334 7.03225e-05 0.4966666666666667 8.594249999999999e-05 0.4966666666666667 8.594749999999999e-05 0.5291666666666667 0.0001015675 0.5291666666666667 0.0001015725 0.49500000000000005 0.00011719249999999999 0.49500000000000005 0.00011719749999999999 0.5275000000000001 0.0001328175 0.5275000000000001 0.0001328225 0.4933333333333334 0.00014063000000000001 0.4933333333333334 0.000140635 0.4898333333333334)
Voutn outn 0 PWL(0.0 0.5 2.34425e-05 0.5 2.3447500000000002e-05 0.5341666666666667 3.90675e-05 0.5341666666666667 3.9072499999999996e-05 0.5016666666666667 5.46925e-05 0.5016666666666667 5.4697499999999996e-05 0.4691666666666666 7.03175e-05 0.4691666666666666 7.03225e-05 0.5033333333333333 8.594249999999999e-05 0.5033333333333333 8.594749999999999e-05 0.47083333333333327 0.0001015675 0.47083333333333327 0.0001015725 0.5049999999999999 0.00011719249999999999 0.5049999999999999 0.00011719749999999999 0.4724999999999999 0.0001328175 0.4724999999999999 0.0001328225 0.5066666666666666 0.00014063000000000001 0.5066666666666666 0.000140635 0.5101666666666665)
Vvin vin_src 0 0.6
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
op
tran 3.90625e-06 0.00014453125000000002
write offset.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
