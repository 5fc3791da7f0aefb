# Test cases

Each raw file here was written by ngspice (`ngspice -b DECK`) from the deck of the same name beside it, and its first line (`Title:`) names that deck. The decks hold plain PULSE and PWL sources only, so no PDK is needed. They are written by `generate.py`, which runs an ideal first-order modulator (Cs/Ci = 1/3, vrefn = 0.4 V, vrefp = 0.8 V) and turns its bits and integrator voltages into waveforms that follow the modulator's clock convention. You regenerate every case with `python3 generate.py` in this folder.

| raw file | deck | clock | vdd | vin | clocks | ones | expected result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| density/input_10.raw | density/input_10.sp | 1.024 MHz | 1.2 V | 0.44 V | 8 | 1 | error +2.5% of span |
| density/input_20.raw | density/input_20.sp | 1.024 MHz | 1.2 V | 0.4808 V | 8 | 2 | error +4.8% of span |
| density/input_50.raw | density/input_50.sp | 1.024 MHz | 1.2 V | 0.6 V | 8 | 4 | error 0 |
| density/input_90.raw | density/input_90.sp | 1.024 MHz | 1.2 V | 0.7616 V | 8 | 7 | error -2.9% of span |
| offset/offset.raw | offset/offset.sp | 64 kHz | 1.08 V | 0.6 V | 8 | 4 | offset +5 mV |
| ascii/short.raw | ascii/short.sp | 1.024 MHz | 1.32 V | 0.7 V | 4 | 3 | offset -2 mV |
| ascii/short_ascii.raw | ascii/short.sp | 1.024 MHz | 1.32 V | 0.7 V | 4 | 3 | offset -2 mV |
| glitch/input_60.raw | glitch/input_60.sp | 64 kHz | 1.2 V | 0.64 V | 8 | 5 | p1 hold and p2 step 20 mV off in clock 4 |
| step/step.raw | step/step.sp | 1.024 MHz | 1.2 V | 0.772, 0.428, 0.524, 0.676 V | 48 | 23 | the bowed step law planted in step/generate.py |

The modulators of the offset cases integrate vin plus the offset, so their V_N-corrected estimate is off by exactly that offset. The density cases have no offset, so their estimate equals the ideal. Every deck kicks the integrator by 7 mV just after the rising edge that starts clock N+1, so a V_N read after that edge is caught.

The glitch case moves its integrator by 20 mV in the middle of the p1 of clock 4, as a bit latch that flips in one time step did, and every later voltage with it. You regenerate one case alone with `python3 generate.py glitch/input_60`. The step case holds vin at the step bench's four levels for 13, 15, 10 and 10 clocks, and its integrator follows a law with every term of the model set to about ten times what the transistors show; `python3 step/generate.py` writes it with the model itself and the waveform helpers of generate.py.

The ascii file holds two plots, the operating point and then the transient. All other files are binary with the transient alone.
