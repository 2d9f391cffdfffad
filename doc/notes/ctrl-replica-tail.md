# Replica tail set from EP - EN

The ratio copier only gives G_P = G_N in the core if every replica device carries the current of its core device, because the pfet's slope factor depends on current. The core's idle currents are set by bias_gen, which holds EP - EN at 0.4 VDD (dividers SENX and SENY, amplifier ME1 to ME5, shunt MV) while both halves balance. The replica tail now obeys the same rule. Two dividers of the RX unit (RS1 to RS7 from RN to VDD, RS8 to RS14 from VSS to RP) and a sense amplifier (ME1 to ME4, 0.1 uA from MB4) drive the tail through D0, the level shift MR2 and MR3, so that RP - RN = 0.4 VDD. The replica pairs then solve the same equations as MN1, MN2, MP1 and MP2, and follow the core at any gain, slope factor and corner without a current reference of their own.

## Previous tail

MR0, a core-size nfet with its gate at the midpoint of R_TN, was held at 0.25 uA from IBC. At ss, 1.62 V, -40 C the halves then parted by -1.05 dB at -20 dB and +0.35 dB at +20 dB (gainlaw, halves). Operating points at that corner showed the replica below the core at every control point:

| VC - VCREF | Core device | Core | Replica |
|---|---|---|---|
| -0.42 V | MN1 | 0.787 uA | 0.521 uA |
| 0 V | MN1 | 0.221 uA | 0.154 uA |
| +0.42 V | MN2 | 0.640 uA | 0.519 uA |

Most of the shortfall sits at 0 dB and has two causes. IBC is PTAT only and gave MR0 0.170 uA, while the core's idle current follows the PTAT plus VGS/R sum of bias_gen (0.221 uA). MR0's drain sat at 1.19 V, 0.35 V above the replica drains, so a replica device carried 10 % less than MR0 at the same V_GS. The midpoint adds the smaller, gain-dependent part. With n_p above n_n the core's geometric mean current rises at negative gain and falls at positive gain, so the ratio of core to replica current was 1.51 at -20 dB, 1.44 at 0 dB and 1.23 at +20 dB. A replica pfet at lower current has a smaller slope factor, so GP1 was set too close to GPB and |G_P| fell short of |G_N| at both ends, most at -20 dB where the core pfet ran at 0.79 uA. At ff, 1.98 V, 85 C the split had the opposite sign (+0.18 dB and -0.21 dB), as expected with the PTAT reference running high there.

## Tail loop

The tail loop now senses RP, which the feed loop moves, so the two loops are coupled. With the 0.8 pF that served MR0, they held a limit cycle of about 50 mV peak to peak on RP - RN at ss, -40 C and VC - VCREF = -0.42 V, and the operating points at -0.75 V were false. CR1 is 7 pF, which keeps the tail loop well below the feed loop. MR2 is kept because the sense amplifier's output cannot fall below its tail node, about 0.6 V at ff, 85 C, while MR3 needs about 0.45 V on its gate there. In loop_ctrl at ss, -40 C the tail loop crosses over at 20 to 29 kHz with at least 86 degrees of margin. It now sits near the balance loop, whose margin at VC - VCREF = +0.75 V fell from 52.0 to 48.6 degrees, the worst of the control port. Start-up at ss, -40 C takes 307 us instead of 197 us, because the 70 nA sense tail slews D0 across CR1.

## Results

Split of the halves, 20 log(G_N/G_P), from gainlaw:

| Corner | -20 dB before | +20 dB before | -20 dB now | +20 dB now |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | -0.010 dB | -0.086 dB | -0.085 dB | +0.026 dB |
| ss, 1.62 V, -40 C | -1.048 dB | +0.350 dB | -0.380 dB | +0.274 dB |
| ff, 1.98 V, 85 C | +0.176 dB | -0.205 dB | -0.018 dB | -0.033 dB |

The remainder at ss, -40 C comes from the two sense amplifiers. At 0 dB there EP - EN is 6.2 mV above 0.4 VDD (3.7 mV at tt, 1.5 mV at ff) and RP - RN is 4.7 mV below it, so the replica runs about 15 % below the core. Both amplifiers show about 6 mV of input offset per volt between their output and diode nodes, and longer sense and load devices (L=4 and L=8) did not reduce it. The output sits 0.76 V above the diode in bias_gen, which raises EP - EN, and 0.58 V above it in ctrl_port, which lowers RP - RN, so the two offsets add.
