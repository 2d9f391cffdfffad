# Replica current taken from the PTAT reference alone

The PTAT reference (U_T ln 8 over res_high_po) gives 0.71 of its nominal current at ss, -40 C with high resistors and 1.36 at ff, 85 C with low resistors, so a replica current copied from it alone puts I_S outside the 30 % window. The temperature term and the resistor corner push the same way at both ends, and no nominal value fits both. The replica current is now a sum of 0.1 uA of PTAT current and about 0.12 uA of VGS over 2.1 MOhm of res_high_po, whose weak-inversion VGS falls with temperature and rises at ss. I_S then stays within -12 % and +8 % at the three corners, while IU and the OTA biases stay PTAT.
