# OA1's loop margin on the extracted core

With gain_core and bias_gen simulated from their extraction, pm_vtoi fell from 54.9, 56.6 and 54.2 deg (tt, ss_cold, ff_hot on the schematic) to 49.0, 50.4 and 47.8 deg. The worst case stayed the low end of the control range (-0.75 V) at idle and at the positive input peak, where the loop crosses over near 1.3 MHz. At the crossing ss_cold_low_rc (ss, 1.62 V, -40 C, low resistors and capacitors) it fell from 48.2 to 43.6 deg, under the 45 deg of the row.

## Cause

Runs of loop_vtoi at ff_hot with one extracted cell at a time, and with capacitors removed from the extracted bias_gen node by node, show a loss spread over the bias generator's slow nodes rather than one parasitic:

| Netlist | pm_vtoi, ff_hot |
|---|---|
| both cells from the schematic | 54.2 deg |
| gain_core extracted, bias_gen schematic | 52.6 deg |
| bias_gen extracted, gain_core schematic | 49.3 deg |
| both extracted | 47.8 deg |
| both, no wiring capacitance on VBDRV | 49.4 deg |
| both, none on EP other than to EN | 48.9 deg |
| both, none on GNREP, GPREP, DNR, DPR, ENREF, EPREF | 49.0 deg |
| both, none on VBGATE | 48.7 deg |
| both, none on the gate of MC3 | 48.7 deg |
| both, none on EN other than to EP | 48.3 deg |
| both, without the couplings of VBDRV to SENX and SENY | 47.8 deg |
| both, every coupling of bias_gen moved to ground | 43.8 deg |

The element loop (VBDRV, VBGATE, MV) and the I_CELL source slow down under the wiring, and OA1's loop meets them at EN and EP (design note *Bias element current at the negative input peak*). The drawn summing junctions (66 fF each against 15 fF estimated a pin) cost the gain core's part.

## Fix

OA1's Miller capacitors go from 113 to 123 um a side (25.6 to 30.3 pF), and R_Z from 38 to 32 um, so that R_Z times C_C and the Miller zero stay where they were. Runs with `signoff sim` on the extracted core:

| Figure | 25.6 pF | 30.3 pF |
|---|---|---|
| pm_vtoi, worst of tt, ss_cold and ff_hot | 47.8 deg (ff_hot) | 54.0 deg (ff_hot) |
| pm_vtoi at ss_cold_low_rc | 43.6 deg | 51.1 deg |
| pm_vtoi at ff_hot_low_vdd | 49.1 deg | 54.5 deg |
| bandwidth, worst corner | 0.54 dB (ss_cold) | 0.73 dB (ss_cold) |

The lower crossover costs flatness at +20 dB, where the loop gain is lowest, and the bandwidth row keeps 0.27 dB of its 1 dB.
