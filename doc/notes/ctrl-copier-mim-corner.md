# Copier margin at ss, -40 C with low capacitors

At ss, 1.62 V, -40 C with the kit's low resistors and capacitors (crossing ss_cold_low_rc of `make crossings`), pm_ctrl is 34.3 degrees against 45. Two loops of the control port fall short: the feed loop at VC - VCREF = -0.75 V (34.3 degrees at 318 kHz) and the balance loop at +0.75 V (43.3 degrees at 36 kHz). The same loops give 51.5 and 46.0 degrees with nominal passives and 56.5 and 48.6 degrees at the locked ss_cold, which has high resistors and capacitors.

## Cause

The capacitors set it, not the resistors. The loop_ctrl deck of the ss_cold_low_rc run was run again by ngspice with the kit's resistor and capacitor parameter files swapped one at a time (the split rows keep the typical rescap geometry files):

| Resistors | Capacitors | Feed loop, -0.75 V | Balance loop, +0.75 V | pm_ctrl |
|---|---|---|---|---|
| nominal | nominal | 51.5 deg at 237 kHz | 46.0 deg at 29 kHz | 46.0 deg |
| low | nominal | 57.4 deg at 286 kHz | 46.0 deg at 34 kHz | 46.0 deg |
| nominal | low | 34.6 deg at 272 kHz | 43.4 deg at 31 kHz | 34.6 deg |
| low | low | 34.3 deg at 318 kHz | 43.3 deg at 36 kHz | 34.3 deg |

The feed loop's return ratio at -0.75 V rises from 2.6 dB at 178 kHz to 3.8 dB at 224 kHz, and its phase falls from -92 to -150 degrees between 178 and 282 kHz. The MIM capacitance at its low corner (1.78 instead of 2.0 fF/um^2) lifts the loop gain by about 1.5 dB, which moves the crossover onto this peak.

Copies of that deck with nominal resistors and low capacitors held one node at its operating point through 1 Ohm, so that the node is grounded for AC only:

| Node held | Feed loop, -0.75 V | Balance loop, +0.75 V |
|---|---|---|
| none | 34.6 deg at 272 kHz | 43.4 deg at 31 kHz |
| SUM, V-to-I input | 86.2 deg at 135 kHz, no peak | 82.1 deg at 38 kHz |
| GNB | 48.2 deg at 260 kHz | |
| GN2 | 48.3 deg at 244 kHz | |
| D0, replica tail | peak still there | 43.4 deg at 31 kHz |
| VCN, cascode gates | 34.9 deg at 272 kHz | |

Both copier loops therefore lose their margin through the V-to-I loop of the control port, which drives the tap lines GN2 and GNB that the replica N pairs hang from. At -0.75 V the V-to-I loop crosses over at 282 kHz with 52.6 degrees, next to the feed loop's crossover. Holding D0 changes neither margin, so the replica tail loop is not the cause.

## Status

The control port has not been changed for this. The case is kept as the pm_ctrl row of the crossings configuration and is open.
