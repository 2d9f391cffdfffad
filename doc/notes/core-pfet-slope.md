# Large-signal gain of the P half

The DC transfer of the whole VCA shows the P half's gain pulled toward 0 dB at large signals. In the gainlaw bench at tt, 27 C, the two polarities of a 0.25 to 0.5 V swing part by 3.8 dB at VC - VCREF = -0.5 V and by 3.1 dB at +0.5 V (large_signal_split_minus0p5_db and large_signal_split_plus0p5_db), while the small-signal halves agree within 0.09 dB.

The cause is the kit's pfet_01v8 itself. Its subthreshold slope factor rises with current even in weak inversion, so the ratio of two pfet currents at a fixed gate difference falls as the currents grow. The slope sweep (`make slope`, one core device of each type, W=400 and 800, L=0.5) gives:

| Temperature | nfet n at 25 nA, 250 nA, 2.5 uA | pfet n at 25 nA, 250 nA, 2.5 uA |
|---|---|---|
| -40 C | 1.45, 1.48, 1.55 | 1.48, 1.86, 2.33 |
| 27 C | 1.45, 1.47, 1.52 | 1.34, 1.48, 1.84 |
| 85 C | 1.45, 1.47, 1.51 | 1.25, 1.37, 1.59 |

At 0 dB both P gates are equal and the error vanishes, which is why the distortion row at 0 dB does not see it. The ratio copier matches the halves at the standby currents, where the control tap is set, and cannot correct a ratio that depends on the signal. It is not fixed. The effect is even-order distortion at gains away from 0 dB.
