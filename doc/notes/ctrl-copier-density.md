# Ratio copier error from current density

With a fixed 6 uA tail, the replica pairs ran at about half the core's current at ±20 dB, and G_P fell 0.6 to 0.7 dB short of G_N at tt, 27 C. The pfet needs 85.0 mV of ΔV_SG for a current ratio of 10 at 44 and 440 nA but 88.7 mV at 87 and 870 nA, because its slope factor rises with current density. A thirteenth core-size nfet (MR0) with its gate on the midpoint of R_TN was then held at 0.25 uA by the tail loop, so that each replica device carried 0.25 uA times 1/√G_N or √G_N, and the halves agreed within 0.06 dB at ±20 dB at tt, 27 C. That tail missed at ss, -40 C and has been replaced by one that holds RP - RN at 0.4 VDD, as described in ctrl-replica-tail.md.
