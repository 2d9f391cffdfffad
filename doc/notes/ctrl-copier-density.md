# Ratio copier error from current density

With a fixed 6 uA tail, the replica pairs ran at about half the core's current at ±20 dB, and G_P fell 0.6 to 0.7 dB short of G_N at tt, 27 C. The pfet needs 85.0 mV of ΔV_SG for a current ratio of 10 at 44 and 440 nA but 88.7 mV at 87 and 870 nA, because its slope factor rises with current density. The replica tail now follows the core: a thirteenth core-size nfet (MR0) with its gate on the midpoint of R_TN is held at 0.25 uA by the tail loop, so each replica device carries 0.25 uA times 1/√G_N or √G_N, as the core devices do. The halves now agree within 0.06 dB at ±20 dB at tt, 27 C. The midpoint assumes equal slope factors in both halves, so at -40 C, where n_p/n_n is 1.25, the replica runs 14 % above the core's current at ±20 dB and the halves part by 0.3 to 0.45 dB.
