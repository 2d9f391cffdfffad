# Vtoi bandwidth and phase margin

The vtoi loop gain follows the transconductance of the core's input-side devices, so its crossover is lowest at +20 dB gain and about 25 times higher at the low end of the control range. The Miller capacitors of OA1 therefore set two rows against each other. The +20 dB response at 20 kHz needs a high crossover at +20 dB, while the phase margin is lost at the low end, where the loop crosses over between 1.3 and 1.9 MHz with VIN at either peak.

## Cause

With 16.2 pF Miller capacitors the worst phase margin was 49.7 deg (ff, 85 C, control -0.75 V, VIN +0.6 V, crossover 1.48 MHz), and the +20 dB response was 1.05 dB down at 20 kHz at ss, -40 C. The phase at the low-end crossover was measured with the Middlebrook loop of loop_vtoi at tt, control -0.75 V, VIN +0.6 V, by changing one element at a time.

| Change | Phase margin | Crossover |
|---|---|---|
| none | 53.9 deg | 1.30 MHz |
| summing mirror MM1, MM2 at L=7, W=1 (same W/L) | 64.4 deg | 1.36 MHz |
| -0.3 pF on SJIN | 57.1 deg | 1.47 MHz |
| -0.5 pF on EN | 54.0 deg | 1.31 MHz |
| R_Z 15 kOhm | 50.9 deg | 1.75 MHz |

The summing mirror of ota_ab costs the most. Its gate node Y1 carries half of the loop signal and has 7 uS against about 0.4 pF, mostly the gates of the two L=14 devices, which puts a pole-zero doublet near 3 MHz. The SJIN pole (100 kOhm against about 1.5 pF) is largely cancelled by the Miller zero, and taking 0.3 pF off SJIN gains only 3 deg. The EN node, including CE2 in bias_gen, costs almost nothing at these frequencies, and doubling the class-AB output devices gains about 1.5 deg. A larger R_Z only raises the crossover while the mirror doublet is in place.

## Fix

MM1 and MM2 are L=7, W=1, with the W/L, current and gate voltage of the L=14 devices, so the mirror holds its operating point and its pole rises about four times. The Miller capacitors are 80x80 um (12.8 pF), and R_Z is 12.7 kOhm so that R_Z times C_C, and with it the Miller zero, stays where it was.

The shorter mirror has four times the flicker current at the same W/L, and the output noise at tt rises from 16.5 to 18.5 uVrms.

## Results

| Row (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_vtoi (loop_vtoi) | 59.5 deg | 57.9 deg | 55.6 deg |
| bandwidth (bandwidth) | 0.38 dB | 0.64 dB | 0.24 dB |
| noise (noise) | 18.5 uVrms | 18.6 uVrms | |
| noise_budget (noise) | 0.61 dB | 1.03 dB | |
| pm_tia (loop_tia) | 62.2 deg | 65.6 deg | 58.2 deg |
| thd (thd) | 0.090 % | 0.115 % | |
| headroom (headroom) | 1.52 Vpp | 1.52 Vpp | |

The worst vtoi case is control -0.75 V with VIN at +0.6 V in every corner, crossing over at 1.9 MHz at ff, 85 C.
