# AC solutions after a transient operating point

Every operating point in signoff/caplog.toml is the state at the end of a 1 ms power-up transient (`optran 0 0 0 1u 1m 0`, which skips the Newton iteration), and ngspice linearizes the circuit for an ac or noise analysis at the last step of that transient. The benches that read a small-signal or noise result, or a current at an operating point (gainlaw, halves, thd, noise, bandwidth, loop_vtoi, loop_tia, loop_bias, loop_ctrl, oppoint), include benches/settled.spice. It integrates the power-up by gear at the default tolerances, whose damping keeps the capacitor currents of the last step out of the drain-pin currents (design note Drain currents from the power-up operating point), and it sets the sparse solver's relative pivot threshold to 1 (`pivrel=1`, full partial pivoting). Benches that judge transient waveforms keep the default integration.

## Junction diodes in the ac solution

ngspice 45 recomputes each MOSFET's small-signal parameters at the state of the last transient step, but a diode keeps the conductance of its last transient load. That conductance includes the companion conductance of the junction capacitance, C_j·a0, where a0 lies between 1/h and 2/h for gear and h is the length of the last step. The last step is whatever remains to reach 1 ms, anywhere from a few nanoseconds to the 1 µs maximum step, so every ac solution sees its own extra conductance, of at least C_j·1e6 S, across every junction diode. The VCA has ten, all on the cards of spice/junctions.spice: the wells of the core and of the bias generator at EN and EP (spice/wells.spice) and XD1, XD2, XD3, XD5 and XD6 of the control port at RN, RP and TG. Their true conductance at −1 V is about 1 pS.

At tt, +20 dB, two control points 1.3 µV apart gave 19.352 and 19.675 dB at 20 kHz with the previous settings (gear, reltol 1e-6). Every MOSFET of the VCA had the same gm, gds and drain current to six digits at both points, and the node voltages differed only by the control step. The diodes did not: XD1 (3.4 pF, RN to VDD) had 3.85e-4 S at one point and 2.25e-5 S at the other, and the p-well of the core (0.56 pF, EN to VDD) 6.4e-5 and 3.7e-6 S. The small-signal response of the control port's replica tail (TG, D0) differed by a factor of 28 between the two points.

The scatter was measured on a copy of the bandwidth deck at tt with twelve control points 1.3 µV apart from VC − VCREF = 0.52497 V (the +20 dB point), each its own power-up, run by `signoff sim` from a scratch configuration at commit cf98e44 with the cells and models of the bench (extracted core and bias generator, schematic ctrl_port, trim_dac and ota_ab). Gain at 20 kHz:

| power-up integration | pivot threshold | 12 points (dB) | time, 12 points |
|---|---|---|---|
| trapezoidal, default tolerance | 1e-3 | 19.640 to 19.686 | 36 s |
| trapezoidal, default tolerance | 1 | 19.508 to 19.687 | 37 s |
| gear, default tolerance | 1e-3 | 19.675 to 19.686 | 38 s |
| gear, default tolerance | 1 | 19.660 to 19.688 | 39 s |
| gear, reltol 1e-6, vntol 1e-8 | 1e-3 | 19.352 to 19.675 | 135 s |
| gear, reltol 1e-6, vntol 1e-8 | 1 | 19.635 to 19.687 | 137 s |
| trapezoidal, default, junction capacitance zero | 1e-3 | 19.6902 to 19.6907, rising with the control | 39 s |
| gear, reltol 1e-6, junction capacitance zero | 1e-3 | 19.6902 to 19.6908, rising with the control | 141 s |

The scatter that the tight gear power-up was once added against is this effect, not the pivot threshold: the pivot threshold alone leaves it at the default tolerance, and with the junction capacitances set to zero in a scratch copy of the junction cards every setting gives the same smooth curve. The tight tolerance makes it worse on the present circuit, because its short steps end the power-up with shorter last steps. Gear at the default tolerance scatters least of the settings that keep the capacitances. Every figure with capacitances lies below the 19.690 dB of the runs without them, so a gain at 20 kHz and +20 dB can read up to 0.03 dB low. No bench setting removes the effect while the operating point comes from a transient. The cure lies in the junction cards, which must give the ac analysis a conductance that does not depend on the last step, and those cards are part of the circuit.

## Pivot threshold and the order of the netlist

A second order of the extracted netlists was made in a scratch folder, with the capacitor lines of gain_core and bias_gen in reverse order and every other line in place, and a scratch copy of signoff/caplog.toml pointed at it. The figures of `signoff sim` at ss_cold, with the benches and benches/settled.spice of this change (gear, default tolerance) and with copies of them that leave the pivot threshold at its default:

| figure | order | pivrel 1e-3 | pivrel 1 |
|---|---|---|---|
| pm_deg (loop_vtoi) | as extracted | 50.46 | 50.38 |
| pm_deg (loop_vtoi) | capacitors reversed | 50.66 | 50.56 |
| flatness_db (bandwidth) | as extracted | 0.5433 | 0.5435 |
| flatness_db (bandwidth) | capacitors reversed | 0.5418 | 0.5595 |
| law_error_db (gainlaw) | as extracted | 0.093471 | 0.093465 |
| law_error_db (gainlaw) | capacitors reversed | 0.093466 | 0.093390 |

The other figures of gainlaw (gain_lo_db, gain_hi_db, slope_db_per_v, halves_db and the large-signal splits) agree within a unit of their printed digits in all four runs. The loop margin and the flatness at 20 kHz move with the order by up to 0.2 degree and 0.018 dB with either threshold: another order takes other steps in the power-up, so it ends with another last step and other diode conductances. The pivot threshold of 1 does not make these figures independent of the order. It stays in benches/settled.spice because it cost nothing measurable in these runs and no figure needs the smaller pivots.

## One power-up for each analysis

ngspice runs the power-up transient again for every analysis, whether op, ac, noise or tran. After `reset` it starts from zero. After `alter` of a source value without `reset` it starts from the device states that the last analysis left, and it ends in the same state as a power-up (within 75 nV at every node but a floating node of the trim DAC), but it still runs the whole 1 ms at steps of at most 1 µs, so it costs as much as a power-up (3.05 s against 3.0 s at tt). A shorter transient from the carried state is cheaper (0.33 s for 20 µs), but a 100 µs transient after a 0.25 V step of the input offset ended 0.17 V away from the output of a power-up at that offset. After an ac analysis ngspice also leaves the ac solution in the node voltages that the next transient starts from. The benches therefore keep one power-up for each analysis, and the time was cut by the tolerance and by the trim search below.

## Trim search

The symmetry trim of each mismatch sample (scripts/benches/trim.tcl) no longer tries every code. Along the signed code, −7 to −0 then +0 to +7, the even part of the transfer falls by about 1.5 mV a step, so meas::trim_search starts from mid-code and both ends (codes 8, 7 and 15, whose figures are printed) and brackets the zero crossing by interpolation, a round of one or two codes for each simulation, until the crossing lies between neighbouring codes. It picks the code of smallest magnitude among those tried, mid-code first on a tie, as the full search did. Values that are not monotonic along the code send it to every code. Five codes (15 operating points) were tried in each of the three samples below, against 16 codes (48 points) before, and the full search of the previous commit had found each of them monotonic.

## Simulation time

The table compares the branch's starting commit (cf98e44, before) with this change (after), `signoff sim signoff/caplog.toml BENCH --corner tt`, on the same circuit: extracted gain_core and bias_gen, schematic ota_ab, ctrl_port and trim_dac. Times are the CPU seconds of the whole `signoff sim` call. Every figure that each bench prints was compared, and those not listed agree to the printed digits.

| bench | before (s) | after (s) | figures that differ (before, after) |
|---|---|---|---|
| gainlaw | 870 | 233 | law_error_db 0.041152, 0.041135; gain_hi_db 28.5310, 28.5308; slope_tc_ppm_per_k −2848.72, −2848.66 |
| loop_vtoi | 622 | 163 | pm_deg 49.02, 48.90 |
| loop_ctrl | 480 | 133 | none (pm_deg 57.94) |
| loop_bias | 370 | 103 | pm_deg 56.456, 56.457 |
| loop_tia | 206 | 63 | pm_deg 55.479, 55.477 |
| noise | 184 | 66 | out_uvrms 29.407, 29.410; noise_bias_uvrms 6.307, 6.323; budget_error_db 1.3173, 1.3182 |
| thd | 164 | 67 | thd_pct 0.057006, 0.057015; thd_ends_pct 4.9060, 4.9063; control_plus20_v 0.525188, 0.525190 |
| bandwidth | 89 | 34 | flatness_db 0.3304, 0.3128; gain_20k_db −0.3303, −0.3128; control_v 0.524970, 0.524968 |
| oppoint | 111 | 32 | none |
| halves, 3 samples | 262 | 73 | gain_plus20_db of sample 3 20.0180, 20.0186 |
| trim, 3 samples | 582 | 251 | none; trim codes 9, 0 and 1 |
| function, headroom, power, quiet | 30, 92, 12, 23 | 30, 91, 12, 22 | none; the decks only print their time |

Two figures move by more than the last printed digit, and both by the scatter of a single ac solution. The flatness at 20 kHz moves by 0.018 dB, towards the 0.310 dB of the runs without junction capacitance, because the short last steps of the tight power-up gave the diodes larger conductances. A supply 10 µV higher moves it by 0.005 dB before and by 0.011 dB after. The worst loop_vtoi margin moves by 0.12 degree, and its fifteen cases by up to 1.6 degree each, in both directions. A supply 10 µV higher moves the worst margin by 0.12 degree before and by 0.01 degree after, and with the junction capacitances set to zero both settings give 49.69 degrees, every case equal to 0.1 degree.

At ss_cold, the most sensitive corner, the after figures are those of the pivot runs above, as extracted with the threshold of 1:

| bench | before (s) | after (s) | figures (before, after) |
|---|---|---|---|
| bandwidth | 90 | 50 | flatness_db 0.5431, 0.5435 |
| loop_vtoi | 559 | 154 | pm_deg 50.36, 50.38 |
| gainlaw | 756 | 226 | law_error_db 0.093467, 0.093465; gain_hi_db 35.5172, 35.5166; slope_tc_ppm_per_k −3953.92, −3953.96; the others equal |

The changed benches take about a quarter to a third of their time, and a trim sample 84 s against 194 s. Scaling the settled benches of each corner by their ratio at tt, and halves and trim by their ratio per sample, the whole run of signoff/caplog.toml comes to about 115 to 125 CPU minutes against 306. doc/cost.rst, written by `make cost` from the logs of a whole run, gives the time of each bench and corner.
