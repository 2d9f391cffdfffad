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

## Attempt

OA1's Miller capacitors were raised from 113 to 123 um a side (25.6 to 30.3 pF), and R_Z from 38 to 32 um, so that R_Z times C_C and the Miller zero stayed where they were. Runs with `signoff sim` on the extracted core:

| Figure | 25.6 pF | 30.3 pF |
|---|---|---|
| pm_vtoi, worst of tt, ss_cold and ff_hot | 47.8 deg (ff_hot) | 54.0 deg (ff_hot) |
| pm_vtoi at ss_cold_low_rc | 43.6 deg | 51.1 deg |
| pm_vtoi at ff_hot_low_vdd | 49.1 deg | 54.5 deg |
| pm_vtoi at ss_cold_low_rc, 1.98 V | not run | 48.8 deg |
| bandwidth, worst corner | 0.54 dB (ss_cold) | 0.73 dB (ss_cold) |

The whole sign-off run at that circuit (`signoff run -j 7 signoff/caplog.toml` at commit 71914bb) then missed noise_budget at ss_cold with 1.52 dB against 1.5 dB (1.39 dB with 25.6 pF). The output noise rose from 29.8 to 30.3 uVrms, and the bias generator's share from about 7.6 to 9.4 uVrms, because OA1's loop, which holds the noise of EN and EP out of the summing junction, has less gain left at the top of the audio band. The change was taken back, so the locked rows stay met and the crossing ss_cold_low_rc keeps its miss of pm_vtoi, listed in signoff/pending.

A fix has to give OA1's loop its phase without lowering its gain in the audio band, for example less wiring capacitance on the bias generator's element loop and its replicas, whose nodes each cost about a degree above, or a faster element loop.
