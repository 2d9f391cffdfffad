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

A fix has to give OA1's loop its phase without lowering its gain in the audio band.

## Wells counted once

With the well junctions beside the extracted cells reduced to their leakage (design note *Well junctions beside the extracted cells*), pm_vtoi at ss_cold_low_rc rose from 43.6 to 44.7 deg at 1.62 V (`signoff sim` at commit 38cefbe), and was 42.6 deg at 1.98 V, where the low-end crossover is higher (1.91 against 1.65 MHz). At tt it rose from 49.0 to 49.8 deg. Both supplies still missed the row.

## Fix

A capacitor C_D across R_D (XCD in `spice/vtoi.spice`, a 45 um square cap_mim_m3_1 of 4.1 pF) forms a lead network with R_D and the impedance at EN. Its zero is near 4 MHz, about twice the low-end crossover, and below 100 kHz it leaves the transfer from OA1's output to EN as it was, so the loop's gain in the audio band and with it the noise and the +20 dB response are unchanged. Probed at ss_cold_low_rc, 1.98 V, control -0.75 V, EN follows OA1's output at 0.39 of its swing with up to 3 deg of lag at 2 MHz without C_D, and at 0.43 with 11 to 14 deg of lead with it. The crossover moves only from 1.91 to 1.97 MHz. C_D sits at the SPICE level and adds no drawn device.

The size was chosen from runs of the deck of `signoff sim crossings/caplog_crossings.toml loop_vtoi --corner ss_cold_low_rc --at vdd=1.98` (extracted core, wells counted once), with its control sweep cut to -0.75 V and the capacitor added, run again with ngspice in a copy of the run folder and read by scripts/post/loop.tcl. The gain margin is read from the same loop ratio where its phase reaches -180 deg.

| C_D (side, typical value) | Worst phase margin at -0.75 V | Crossover | Worst gain margin |
|---|---|---|---|
| none | 42.6 deg | 1.91 MHz | 10.5 dB |
| 22 um, 1.0 pF | 45.4 deg | 1.91 MHz | 12.4 dB |
| 31 um, 1.9 pF | 47.9 deg | 1.92 MHz | 14.7 dB |
| 45 um, 4.1 pF | 52.3 deg | 1.97 MHz | 17.6 dB |
| 63 um, 8.0 pF | 56.3 deg | 2.14 MHz | 17.2 dB |

4.1 pF keeps more than 7 deg over the row at the crossing while the crossover barely moves. A larger C_D buys phase margin, but the crossover begins to rise and the gain margin no longer grows. With the full junction cards put back beside the extracted cells on top of Magic's well capacitance, which bounds the 0.3 pF that Magic's flat well value leaves out at EN, the same cut run gave 51.2 deg at 1.98 V and 51.8 deg at 1.62 V.

## Results

Runs of `signoff sim` on the extracted core at commit cd9b9a4, with C_D of 4.1 pF and the wells counted once. The three corners come from `signoff sim -j 2 signoff/caplog.toml loop_vtoi loop_tia loop_bias noise bandwidth --corner tt,ss_cold,ff_hot`, and the crossing from `signoff sim crossings/caplog_crossings.toml loop_vtoi loop_tia --corner ss_cold_low_rc`, with and without `--at vdd=1.98`.

| Row | tt | ss_cold | ff_hot | ss_cold_low_rc, 1.62 V | ss_cold_low_rc, 1.98 V |
|---|---|---|---|---|---|
| pm_vtoi | 58.1 deg | 61.8 deg | 55.4 deg | 53.1 deg | 52.3 deg |
| pm_tia | 55.5 deg | 59.5 deg | 51.3 deg | 50.0 deg | 50.0 deg |
| pm_bias | 56.5 deg | 59.2 deg | 55.8 deg | not run | not run |
| noise | 29.40 uVrms | 29.79 uVrms | 28.34 uVrms | not run | not run |
| noise_budget | 1.32 dB | 1.38 dB | 1.05 dB | not run | not run |
| bandwidth | 0.31 dB | 0.54 dB | 0.20 dB | not run | not run |

The worst vtoi case at the crossing is still control -0.75 V at the negative input peak. pm_tia at the crossing keeps 5 deg over the row with the drawn summing junction (66 fF on SJOUT). pm_bias is set by the P replica loop at every corner, and the element loop (case e) keeps 63.6 deg or more. The full crossings run, `make crossings` at commit a2e5579 with the start-up path of the bias generator and RCF at 4800 um, gave pm_vtoi 52.3 deg at 1.62 V and 51.4 deg at 1.98 V at ss_cold_low_rc, and pm_tia 50.1 deg at both supplies (doc/crossings.rst).
