# Mismatch of the replica current

In a 30-sample mismatch run at tt, I_S spread by 15.6 % (one sigma). Most of it came from the weak-inversion mirrors that carry the replica current (W=4, L=4 fingers at 55 nA) and from the offset of the gate drivers, which forces a current through the drain resistor of each replica. The mirrors now use long fingers (nfet W=1, L=16 and pfet W=2, L=8) that run close to strong inversion, the driver pairs are 80 um2 each, and the drain resistors are 600 kOhm, which brings the spread to 7 %.
