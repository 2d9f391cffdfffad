# Scattered small-signal solutions after the transient operating point

Every operating point in signoff/caplog.toml is the state 1 ms after the supplies are switched on (`optran`). Single ac solutions from such points came out wrong. With the tap lag of ctrl_port in place, the bandwidth bench evaluated VC - VCREF = 0.539062 V at tt and got 19.13 dB at 1 kHz, while 0.5390615 V and 0.5390622 V gave 20.53 dB, and its bisection then read the flatness at the wrong gain (0.398 dB instead of 0.372 dB). Before that change, loop_ctrl at tt gave the feed loop at VC - VCREF = -0.75 V a margin of 20.2 degrees at 98 kHz, against 86 to 87 degrees 0.1 uV away, so pm_ctrl was missed by a single point.

The scatter was measured on the bandwidth deck at tt, +20 dB, with twelve control points 1.3 uV apart, the gain at 1 kHz and 20 kHz each (decks in a scratch folder, the same cells and models as the bench):

| power-up transient | gain at 20 kHz, 12 points (dB) | run time, 12 points |
|---|---|---|
| trapezoidal, default tolerance | 16.89 to 19.63, one at 16.89, three below 19.60 | 30 s |
| gear, default tolerance | 19.51 to 19.63 | 30 s |
| gear, reltol 1e-5, vntol 1e-8 | 19.60 to 19.63 | 80 s |
| trapezoidal, reltol 1e-6, vntol 1e-8 | 19.621 to 19.628 | 101 s |
| gear, reltol 1e-6, vntol 1e-8 | 19.6307 to 19.6312, rising with the control | 118 s |

The node voltages of the operating point do not move: a transient of 20 ms from a bad point keeps EN, GP1, VOUT, the control port's copier driver (FG) and OA1's output gate (CN) within 0.1 uV. Between a good and a bad point 1.3 uV apart, the ac solution differs most at FG (ten times larger in the bad one) and at OA1's CN (five times larger). The small-signal model is therefore taken from device states that are not converged closely enough at the high-gain nodes of the control port and of OA1, and a tighter Newton tolerance and a damped integration remove it. The solver is not the cause: KLU scatters as well.

Every bench that reads a small-signal or noise result, or a current at an operating point (gainlaw, thd's control search, noise, bandwidth, loop_vtoi, loop_tia, loop_bias, loop_ctrl, oppoint), includes benches/settled.spice, which sets `method=gear reltol=1e-6 vntol=1e-8`. This roughly triples the time of those benches (loop_ctrl 120 to 365 s, gainlaw 225 to 720 s at tt). The bandwidth bench also finds +20 dB by a secant search from 0.25 and 0.75 V, and its post script fails when the search ends more than 0.05 dB from 20 dB.
