# Copier margin at ss, -40 C with low capacitors

At ss, 1.62 V, -40 C with the kit's low resistors and capacitors (crossing ss_cold_low_rc of `make crossings`), pm_ctrl was 34.3 degrees against 45 in the first crossings run, and 31.2 degrees once the two-unit core, the 150 kOhm resistors and the tap sections were in. Two loops of the control port fell short: the feed loop at VC - VCREF = -0.75 V and the balance loop at +0.75 V.

## Cause

The capacitors set it, not the resistors. The loop_ctrl deck of the first ss_cold_low_rc run was run again by ngspice with the kit's resistor and capacitor parameter files swapped one at a time (the split rows keep the typical rescap geometry files):

| Resistors | Capacitors | Feed loop, -0.75 V | Balance loop, +0.75 V | pm_ctrl |
|---|---|---|---|---|
| nominal | nominal | 51.5 deg at 237 kHz | 46.0 deg at 29 kHz | 46.0 deg |
| low | nominal | 57.4 deg at 286 kHz | 46.0 deg at 34 kHz | 46.0 deg |
| nominal | low | 34.6 deg at 272 kHz | 43.4 deg at 31 kHz | 34.6 deg |
| low | low | 34.3 deg at 318 kHz | 43.3 deg at 36 kHz | 34.3 deg |

The MIM capacitance at its low corner (1.78 instead of 2.0 fF/um^2) lifts the loop gains by about 1.5 dB.

Copies of that deck with nominal resistors and low capacitors held one node at its operating point through 1 Ohm, so that the node is grounded for AC only:

| Node held | Feed loop, -0.75 V | Balance loop, +0.75 V |
|---|---|---|
| none | 34.6 deg at 272 kHz | 43.4 deg at 31 kHz |
| SUM, V-to-I input | 86.2 deg at 135 kHz, no peak | 82.1 deg at 38 kHz |
| GNB | 48.2 deg at 260 kHz | |
| GN2 | 48.3 deg at 244 kHz | |
| D0, replica tail | peak still there | 43.4 deg at 31 kHz |
| VCN, cascode gates | 34.9 deg at 272 kHz | |

Both copier loops therefore lose their margin through the V-to-I loop of the control port, which drives the tap lines GN2 and GNB that the replica N pairs hang from. Holding D0 changes neither margin, so the replica tail loop is not the cause.

On the circuit with the two-unit core and the tap sections (commit 52489c5), `signoff sim crossings/caplog_crossings.toml loop_ctrl --corner ss_cold_low_rc` gave the feed loop 31.2 degrees at 323 kHz at -0.75 V and the balance loop 42.0 degrees at 36 kHz at +0.75 V, with the V-to-I loop crossing over at 318 kHz with 55.1 degrees at -0.75 V. The feed loop's return ratio there falls from 6.8 dB at 100 kHz to 2.4 dB at 200 kHz, rises again to 3.9 dB at 251 kHz, and its phase drops from -89 to -155 degrees between 200 and 355 kHz: a resonance next to the V-to-I crossover, on which the feed crossover lands. The balance loop's phase falls steadily from -105 degrees at 10 kHz to -137 at its 36 kHz crossover. The same bench gave 47.3 degrees at the locked ss_cold (balance loop at +0.75 V) and 57.8 and 57.1 degrees at tt and ff_hot (V-to-I loop at -0.75 V).

## Fix

The two copier amplifiers are Miller-compensated, so their crossovers move down as their Miller capacitors grow. Four copies of the ctrl_port schematic, each run through `signoff sim crossings/caplog_crossings.toml loop_ctrl --corner ss_cold_low_rc`:

| Change | Feed loop, -0.75 V | Balance loop, +0.75 V | V-to-I loop, -0.75 V | pm_ctrl |
|---|---|---|---|---|
| none (CF1 4.4 pF, CG1 5 pF, CA1 and CA2 20 pF) | 31.2 deg at 323 kHz | 42.0 deg at 36 kHz | 55.1 deg at 318 kHz | 31.2 deg |
| CF1 9.8 pF (70 x 70 um) | 85.8 deg at 94 kHz | 42.0 deg at 36 kHz | 55.1 deg | 42.0 deg |
| CG1 8.5 pF (65 x 65 um) | 27.7 deg at 319 kHz | 53.6 deg at 26 kHz | 55.1 deg | 27.7 deg |
| CA1 and CA2 40 pF, slower V-to-I loop | 31.4 deg at 323 kHz | 42.0 deg at 36 kHz | 64.5 deg at 178 kHz | 31.4 deg |
| CF1 9.8 pF and CG1 8.5 pF | 85.3 deg at 93 kHz | 53.6 deg at 26 kHz | 55.1 deg | 53.6 deg |

Slowing the V-to-I loop instead leaves the feed loop where it was, so the feed loop's crossover has to sit well below the V-to-I crossover rather than the other way round. The last row is the circuit now: CF1 is 9.8 pF and CG1 8.5 pF. At the locked corners (`signoff sim signoff/caplog.toml BENCH --corner tt,ss_cold,ff_hot` on that copy; start-up at tt and ff_hot from the sign-off run at commit 5684502):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_ctrl | 57.8 deg (V-to-I, -0.75 V) | 58.1 deg (V-to-I, -0.75 V) | 57.1 deg (V-to-I, -0.75 V) |
| feed loop, -0.75 V | 87.2 deg at 64 kHz | 86.6 deg at 56 kHz | 87.1 deg at 75 kHz |
| balance loop, +0.75 V | 70.5 deg at 22 kHz | 58.4 deg at 17 kHz | 73.0 deg at 28 kHz |
| feedthrough step_mv | 9.76 | 21.95 | 6.66 |
| quiet ringing_mv | 0.027 | 0.167 | 0.0049 |
| startup settle_us | 270.7 | 361.1 | 215.3 |

Before the change the same benches gave feedthrough 10.0, 22.1 and 6.8 mV and start-up 365 us at ss_cold, and the balance loop at +0.75 V had 47.3 degrees at ss_cold. The control-step pulse changed by less than 0.3 mV at each corner. The quiet row at ss_cold reads 0.17 mV of its 1 mV; it was not rerun on the two-unit core before the change (0.13 mV on the one-unit core with the same sections). The other crossings with the new capacitors are in the crossings results.
