# Core start-up held back by the I_CELL gate filter

The drawn core's configuration runs gain_core with bias_gen alone (benches/core_startup.sp), with EN returned through R_D to a fixed source at OA1's idle output level. On the schematic, with RCF at 2400 um (2.2 MOhm) and CF at 20 pF, the core currents reached their standby value within 5% after 431 us at tt and 545 us at ss_cold, against the locked 500 us of core_startup. The whole VCA's start-up row was 361 us at ss_cold at the same time.

## Cause

With OA1 held, EN sits R_D·I_CELL above the source, and the core current is an exponential of GNB - EN. A 5% change of core current is 1.6 mV at EN at -40 C, which is 0.17 uA or 0.55% of I_CELL. MC1 makes I_CELL from NFC, the filtered copy of NF, and runs near weak inversion, so I_CELL is itself an exponential of NFC. After the reference comes up (about 110 us into the run at ss_cold) NF jumps by 0.57 V, and NFC has to close that to within about half a millivolt. With the filter's 70 us at ss_cold (high resistors and capacitors) that takes about seven time constants. In the whole VCA, OA1 holds the core current through EN directly, so the same filter costs far less there.

## Fix

RCF is cut to 1500 um (1.4 MOhm), which moves the filter corner from about 3 kHz to about 5 kHz. Runs of the schematic with `signoff sim` (core_startup at two corners, noise at ss_cold):

| RCF | core_startup, ss_cold | core_startup, ff_hot | noise, ss_cold | noise_budget, ss_cold |
|---|---|---|---|---|
| 2400 um | 544.9 us | 339.1 us | 29.72 uVrms | 1.35 dB |
| 1500 um | 379.5 us | 233.3 us | 29.88 uVrms | 1.39 dB |
| 1200 um | 326.1 us | not run | 29.96 uVrms | 1.42 dB |

1500 um keeps 120 us of the start-up limit and 0.11 dB of the noise budget's. The bias generator's noise at EP was the reason for the filter, and it is the term that the noise budget does not hold, so a faster filter moves noise_budget toward its limit.
