# Single wrong ac solutions after the transient operating point

Every operating point in signoff/caplog.toml is the state 1 ms after the supplies are switched on. Now and then an ac analysis from such a point returns a wrong small-signal solution although the operating point is right. At tt with the tap lag of ctrl_port (6.3 pF sections), the bandwidth bench evaluated VC − VCREF = 0.539062 V and got 19.13 dB at 1 kHz, while 0.5390615 V and 0.5390622 V gave 20.53 dB. The node voltages of the two operating points agree within nanovolts, and a transient started from the bad point stays within 10 nV for 3 ms. The same point gives 20.53 dB with `.options klu`, with `.options reltol=1e-4` or with `.options gmin=1e-13`. The cause has not been isolated.

The bisection of the bandwidth bench took that sample at face value, moved to the upper half of its bracket and ended at 0.539 V and 20.53 dB, so the flatness was read at the wrong gain (0.398 dB instead of 0.372 dB). The bench now finds the control by a secant search from 0.25 and 0.75 V, and the post script fails when the search ends more than 0.05 dB from 20 dB. The search takes six to eight ac runs at 1 kHz instead of 24.

| corner | control_v | flatness_db |
|---|---|---|
| tt | 0.52504 | 0.372 |
| ss_cold | 0.42418 | 0.652 |
| ff_hot | 0.6143 | 0.243 |

These come from `signoff sim signoff/caplog.toml bandwidth --corner tt` (likewise ss_cold and ff_hot) on the schematic.

loop_ctrl shows the same effect and is not guarded. Without the tap lag in ctrl_port, `signoff sim signoff/caplog.toml loop_ctrl --corner tt` gives the feed loop at VC − VCREF = −0.75 V a margin of 20.2 degrees at 98 kHz and the replica tail loop a crossover of 2.8 kHz, so pm_ctrl is missed. With `.options klu`, or with the control 0.1 µV away, the same loops read 86.2 to 87.1 degrees at 158 kHz and cross over at 29 kHz. With the tap lag the bench reads 86.6 degrees for that case, close to the figures with klu or a shifted control, and 57.8 degrees for pm_ctrl.

The scatter is not limited to single points. An ac analysis of the bandwidth deck's circuit at 24 control points 1.3 µV apart from VC − VCREF = 0.525 V at tt gave the following change of gain from 1 to 20 kHz, against about −0.37 dB for most points.

| cells | solver | median | range | points more than 0.02 dB away |
|---|---|---|---|---|
| without the tap lag | sparse | −0.374 dB | −0.492 to −0.369 dB | 5 of 24 |
| with the tap lag | sparse | −0.376 dB | −3.096 to −0.300 dB | 9 of 24 |
| with the tap lag | klu | −0.373 dB | −2.472 to −0.369 dB | 5 of 24 |

The bandwidth and loop benches take one ac analysis at each setting, so any of their figures can carry such an error, and the check that the search ended at 20 dB does not catch one at 20 kHz. The noise bench was not tested for it.
