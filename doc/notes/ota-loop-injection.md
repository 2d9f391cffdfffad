# Voltage injection at SENSE overstates the vtoi phase margin

A series voltage source between SJIN and SENSE drives OA1's input capacitance (0.7 pF) from the source, so that capacitance leaves SJIN and the summing-junction pole moves up. At ss, -40 C, 1.62 V, at the low end of the control range with VIN at its positive peak, the ratio -v(SJIN)/v(SENSE) reads 101 deg of phase margin where the loop has 52 deg. The OTA benches therefore add a current injection at the same point and combine the two ratios by Middlebrook's method, T = (Tv*Ti - 1)/(Tv + Ti + 2). That result agrees with a 10 mV input step at the same operating point, which overshoots by 19 %. Voltage injection alone reads the tia loop 6 to 11 deg high.
