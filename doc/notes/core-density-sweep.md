# Current density of the core devices

A pair of core-type devices with a common source and a fixed gate step of 0.1 V follows the exponential law only where the current ratio of the pair does not depend on the current. At ±20 dB the log and antilog devices of a half carry currents a decade apart, so the ratio must hold from the standby current of the smaller device to the signal peak of the larger one. For one 400/0.5 or 800/0.5 device at 0.25 uA of standby current and a 6 uA signal peak that is about 80 nA to 6.8 uA.

The sweep (`make density`, deck benches/density.sp, tt models) steps the gate of the lower device of each pair and reads the ratio of the two drain currents in dB against the lower device's current. The drains sit at the core's own drain-source voltages, 0.2 V for the nfet and 0.5 V for the pfet, and every body is tied to its source. Each name gives the width in um, followed by the length or finger width where it differs from the core's L=0.5 and 20 um fingers. The last column is the gate-source voltage magnitude at 250 nA, which sets the gate levels of the core.

| Pair | T (C) | 3 nA | 10 nA | 30 nA | 100 nA | 300 nA | 1 uA | 3 uA | 6 uA | 100 nA minus 3 uA | V_GS at 250 nA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n400 (core) | -40 | 29.7 | 29.5 | 29.2 | 28.7 | 28.0 | 26.8 | 25.5 | 24.6 | 3.2 | 0.439 |
| n1000 | -40 | 29.8 | 29.7 | 29.5 | 29.1 | 28.6 | 27.7 | 26.6 | 25.8 | 2.5 | 0.411 |
| n400, L=0.25 | -40 | 29.7 | 29.6 | 29.4 | 29.0 | 28.5 | 27.6 | 26.5 | 25.8 | 2.5 | 0.473 |
| n400, L=2 | -40 | 29.7 | 29.4 | 29.0 | 28.3 | 27.4 | 26.3 | 25.0 | 24.0 | 3.3 | 0.440 |
| n400, 5 um fingers | -40 | 29.9 | 29.7 | 29.4 | 28.8 | 28.0 | 26.7 | 25.3 | 24.4 | 3.5 | 0.441 |
| p800 (core) | -40 | 29.5 | 27.3 | 24.8 | 22.1 | 20.0 | 18.5 | 18.2 | 18.3 | 3.9 | 0.807 |
| p200 | -40 | 26.9 | 24.2 | 21.7 | 19.5 | 18.4 | 18.2 | 18.5 | 18.5 | 1.0 | 0.863 |
| p1000 | -40 | 29.9 | 27.7 | 25.3 | 22.6 | 20.4 | 18.7 | 18.2 | 18.2 | 4.4 | 0.799 |
| p800, 4 um fingers | -40 | 28.9 | 26.4 | 23.8 | 21.2 | 19.3 | 18.3 | 18.2 | 18.4 | 3.0 | 0.788 |
| p800, 0.5 um fingers | -40 | 27.3 | 24.9 | 22.4 | 19.9 | 18.2 | 17.4 | 17.3 | 17.6 | 2.6 | 0.682 |
| p800, L=0.25 | -40 | 29.0 | 27.1 | 24.8 | 22.1 | 19.9 | 18.0 | 17.1 | 16.9 | 5.0 | 0.684 |
| p800, L=2 | -40 | 26.4 | 23.6 | 21.2 | 19.4 | 18.5 | 18.6 | 19.0 | 18.9 | 0.4 | 0.912 |
| p800, L=4 | -40 | 24.2 | 21.5 | 19.6 | 18.5 | 18.3 | 18.7 | 18.9 | 18.3 | -0.4 | 0.951 |
| p800, L=8 | -40 | 21.6 | 19.7 | 18.7 | 18.4 | 18.7 | 19.1 | 18.4 | 17.1 | 0.0 | 0.987 |
| p200, L=8 | -40 | 19.4 | 18.5 | 18.4 | 18.8 | 19.1 | 17.9 | 15.3 | 13.1 | 3.5 | 1.052 |
| p800, L=16 | -40 | 20.4 | 18.9 | 18.4 | 18.5 | 19.0 | 18.8 | 17.1 | 15.3 | 1.4 | 1.019 |
| n400 (core) | 27 | 23.2 | 23.1 | 23.0 | 22.7 | 22.3 | 21.7 | 21.0 | 20.5 | 1.7 | 0.340 |
| n1000 | 27 | 23.2 | 23.2 | 23.1 | 22.9 | 22.6 | 22.2 | 21.6 | 21.2 | 1.3 | 0.305 |
| n400, L=0.25 | 27 | 23.1 | 23.1 | 23.0 | 22.8 | 22.5 | 22.1 | 21.5 | 21.1 | 1.3 | 0.364 |
| n400, L=2 | 27 | 23.2 | 23.0 | 22.8 | 22.4 | 21.9 | 21.2 | 20.5 | 20.0 | 1.9 | 0.343 |
| n400, 5 um fingers | 27 | 23.4 | 23.3 | 23.1 | 22.8 | 22.4 | 21.8 | 21.1 | 20.5 | 1.8 | 0.342 |
| p800 (core) | 27 | 25.3 | 24.6 | 23.6 | 21.9 | 20.1 | 17.9 | 16.3 | 15.6 | 5.7 | 0.644 |
| p200 | 27 | 24.4 | 23.2 | 21.7 | 19.6 | 17.6 | 16.0 | 15.2 | 15.0 | 4.4 | 0.700 |
| p1000 | 27 | 25.4 | 24.8 | 23.8 | 22.3 | 20.5 | 18.3 | 16.6 | 15.8 | 5.7 | 0.635 |
| p800, 4 um fingers | 27 | 25.4 | 24.5 | 23.3 | 21.5 | 19.5 | 17.3 | 15.8 | 15.3 | 5.6 | 0.621 |
| p800, 0.5 um fingers | 27 | 24.2 | 23.3 | 22.1 | 20.4 | 18.5 | 16.4 | 15.0 | 14.5 | 5.4 | 0.509 |
| p800, L=0.25 | 27 | 24.6 | 24.0 | 23.1 | 21.8 | 20.1 | 18.0 | 16.1 | 15.1 | 5.7 | 0.505 |
| p800, L=2 | 27 | 24.7 | 23.2 | 21.5 | 19.3 | 17.3 | 15.8 | 15.3 | 15.2 | 4.0 | 0.756 |
| p800, L=4 | 27 | 23.6 | 21.8 | 19.8 | 17.6 | 16.0 | 15.2 | 15.1 | 14.9 | 2.5 | 0.792 |
| p800, L=8 | 27 | 22.2 | 20.0 | 17.9 | 16.1 | 15.2 | 15.1 | 14.9 | 14.2 | 1.2 | 0.831 |
| p200, L=8 | 27 | 19.6 | 17.4 | 15.9 | 15.1 | 15.1 | 14.7 | 13.0 | 11.4 | 2.1 | 0.910 |
| p800, L=16 | 27 | 20.9 | 18.6 | 16.7 | 15.4 | 15.1 | 15.1 | 14.2 | 13.0 | 1.2 | 0.870 |
| n400 (core) | 85 | 19.3 | 19.3 | 19.3 | 19.1 | 18.9 | 18.5 | 18.0 | 17.6 | 1.2 | 0.254 |
| n1000 | 85 | 19.1 | 19.3 | 19.3 | 19.3 | 19.1 | 18.8 | 18.4 | 18.1 | 0.9 | 0.213 |
| n400, L=0.25 | 85 | 19.3 | 19.3 | 19.3 | 19.2 | 19.0 | 18.7 | 18.3 | 17.9 | 0.9 | 0.269 |
| n400, L=2 | 85 | 19.3 | 19.3 | 19.2 | 18.9 | 18.5 | 18.0 | 17.5 | 17.1 | 1.4 | 0.260 |
| n400, 5 um fingers | 85 | 19.5 | 19.5 | 19.4 | 19.3 | 19.0 | 18.6 | 18.0 | 17.7 | 1.2 | 0.257 |
| p800 (core) | 85 | 21.7 | 21.4 | 20.9 | 20.1 | 19.0 | 17.5 | 15.9 | 15.0 | 4.2 | 0.509 |
| p200 | 85 | 21.3 | 20.8 | 20.0 | 18.7 | 17.2 | 15.5 | 14.2 | 13.6 | 4.5 | 0.570 |
| p1000 | 85 | 21.7 | 21.5 | 21.0 | 20.3 | 19.3 | 17.8 | 16.2 | 15.3 | 4.1 | 0.500 |
| p800, 4 um fingers | 85 | 21.8 | 21.5 | 20.9 | 20.0 | 18.8 | 17.1 | 15.5 | 14.6 | 4.5 | 0.486 |
| p800, 0.5 um fingers | 85 | 20.5 | 20.4 | 19.9 | 19.1 | 17.9 | 16.3 | 14.7 | 13.9 | 4.3 | 0.372 |
| p800, L=0.25 | 85 | 20.9 | 20.7 | 20.3 | 19.7 | 18.8 | 17.4 | 15.9 | 14.8 | 3.8 | 0.357 |
| p800, L=2 | 85 | 21.8 | 21.1 | 20.1 | 18.7 | 17.0 | 15.3 | 14.1 | 13.6 | 4.6 | 0.635 |
| p800, L=4 | 85 | 21.3 | 20.3 | 19.1 | 17.4 | 15.7 | 14.2 | 13.4 | 13.1 | 3.9 | 0.670 |
| p800, L=8 | 85 | 20.8 | 19.4 | 17.8 | 15.8 | 14.4 | 13.4 | 13.0 | 12.5 | 2.9 | 0.710 |
| p200, L=8 | 85 | 19.1 | 17.3 | 15.6 | 14.1 | 13.3 | 12.8 | 11.6 | 10.3 | 2.5 | 0.791 |
| p800, L=16 | 85 | 20.0 | 18.4 | 16.7 | 14.8 | 13.7 | 13.2 | 12.5 | 11.6 | 2.4 | 0.749 |

The same deck with the ss or ff section of the library in place of tt gives ratios within 0.1 dB of these, so temperature and geometry, not the process corner, decide the conformity.

## nfet_01v8

The nfet pair loses 1.7 dB between 100 nA and 3 uA at 27 C and 3.2 dB at -40 C, so the N half itself compresses at the gain ends, most of all when cold. Lower density helps a little (n1000 loses 1.3 dB at 27 C), as does a shorter channel. A longer channel and narrower fingers make it worse.

## pfet_01v8

The pfet pair has two regions of nearly constant ratio, about 25 dB at a few nanoamperes and about 15 dB at high density (27 C), and for the core device the transition between them lies across the core's current range. Width only moves the curve along the current axis. Finger width, including the narrow-width model bins, leaves the transition in place. A longer channel moves it to lower current: at L=8 the ratio of an 800 um pair stays within 0.7 dB from 100 nA to 3 uA at -40 C and within 0.4 dB from 300 nA to 3 uA at 27 C. At 85 C no geometry in the sweep stays flat over a decade, and the L=8 pair still loses 2.9 dB between 100 nA and 3 uA.

The flat region at high density has a price in gate voltage. An 800/8 pair needs 0.19 V more V_SG than the core device at 250 nA and 27 C, and 0.18 V more at -40 C. A 200/8 pair, whose flat region runs from 100 nA to 1 uA at 27 C, needs 0.27 V more at 27 C and 0.25 V more at -40 C. The deep subthreshold region at low density would need devices hundreds of times wider than the core devices.
