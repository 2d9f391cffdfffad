# Output loop bench past the rail at ss_cold

The loop_tia bench set the input offset for the +20 dB cases to 60 mV, on the assumption that VC - VCREF = +0.5 V gives exactly 20 dB. At ss, -40 C the slope is 47 dB/V, so the gain there is about 23.5 dB and the offset asked for 0.9 V at VOUT from a 1.62 V supply. OA2 sat against VDD with VOUT at 1.55 V, its return ratio was -49.5 dB at 10 Hz and the margin could not be measured. The bench now measures the DC gain at each control setting, as loop_vtoi does, and sets the offset for exactly 0.6 V at VOUT. The worst margin at ss_cold is then 63.7 degrees.
