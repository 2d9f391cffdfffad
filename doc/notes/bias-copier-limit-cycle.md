# Limit cycle between the ratio copier and the bias drivers

At VC - VCREF of -0.5 V and below, the whole VCA at tt, 27 C held a limit cycle near 290 kHz on the tap and bias gates. It disappeared when either GNB or GPB was driven from an ideal source, so it ran through both bias drivers and the copier's replica gates rather than through any one loop that the loop benches break. The small-signal gain benches had been linearised around a point on that cycle, which gave 1.10 dB of gain-law error and a 0.54 dB split of the halves at tt and 3.05 and 3.44 dB at ff, 85 C.

GPB now carries a 10 pF MIM capacitor of its own (CP2), so that the P driver's output pole dominates over the copier's gates. The loop_bias bench breaks the P replica loop at every control setting from -0.75 to +0.75 V, since the copier's load on GPB changes with the control. With that, the gainlaw bench gives 0.035 dB of law error and 0.086 dB between the halves at tt, and 0.017 and 0.21 dB at ff_hot. The quiet bench steps the control from -0.75 to -0.5 V and reads the peak-to-peak of GNB, GPB, GN2 and GP1 at rest before and after the step: 3.6 nV at tt, against 9.4 mV for the same circuit without CP2.
