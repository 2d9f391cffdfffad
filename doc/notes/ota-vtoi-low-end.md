# vtoi phase margin at the low end of the control range

With 640 um2 nfet_01v8 input devices in OA1, 2 pF of gate capacitance sat on SJIN and put its pole near 600 kHz, and the vtoi loop had 34 to 43 deg of phase margin at the low end of the control range with VIN at its peaks. The loop gain there is about 25 times its value at +20 dB, so the crossover reaches 1.8 MHz at ss, -40 C while the +20 dB bandwidth still needs about 70 kHz. The n input pair became nfet_01v8_lvt of 160 um2 a device, which has about a third of the flicker of nfet_01v8 at equal area, and the input capacitance fell to 0.7 pF. With 16 pF Miller capacitors and 10 kOhm nulling resistors the worst phase margin is now 52 deg at ss, -40 C, 1.62 V, and the +20 dB response is 0.64 dB down at 20 kHz at ff, 85 C. The Miller capacitors are now 12.8 pF with 12.7 kOhm, after the summing mirror was shortened, as described in "Vtoi bandwidth and phase margin".
