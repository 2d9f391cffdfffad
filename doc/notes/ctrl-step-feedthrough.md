# Control-step feedthrough

The tap copies of ctrl_port take their gates through RC low-pass sections: MT1 and MT5 from O1 through RL1 and CL1, MT4 from O2 through RL2 and CL2, and MT6 from P through RL3 and CL3. Each section is 1.1 MΩ of res_high_po and 6.3 pF of cap_mim_m3_1, about 7 µs. After a control step the tap current through R_TN, and with it GN2, therefore moves over tens of microseconds. The copier follows GN2 and keeps GP1 with it, so both taps share one time constant, set by a resistor and a capacitor rather than by the replica sizes. The sections sit outside every loop of ctrl_port (V-to-I, common mode, copier feed, balance and replica tail), so loop_ctrl opens the same loops as before. MT5 and MT6, which return the tap current at GNB, are filtered like MT1 and MT4, so GNB sees no difference current during the step.

All figures below are from the schematic, from the feedthrough bench (`signoff sim signoff/caplog.toml feedthrough --corner tt`, likewise ss_cold and ff_hot) unless a row names another bench. The bench steps VC from VCREF to VCREF + 0.5 V at 1 ms with no input and then, in a second run, from VCREF + 0.5 V back to VCREF. It reads the four core currents through 0 V sources on the drain pins of caplog_open.

## Cause

With no signal, VOUT − VMID = R_OUT·(I(MN2) − I(MP2)), and

I(MN2) − I(MP2) = G_N·(I(MN1) − I(MP1)) + (G_N − G_P)·I(MP1),

with G_N = I(MN2)/I(MN1) and G_P = I(MP2)/I(MP1). The bench prints the two terms at the peak of the output difference as input_share_na and halves_share_na.

Before the change, the control amplifier slewed its 20 pF outputs for about 10 µs after the step. Its output devices run in weak inversion, so the tap current then rose almost exponentially, and GN2 made 50 to 90 % of its 87 mV move within 2 µs and overshot by 13 %. The copier followed about 0.3 µs late and overshot by 21 %. Two effects parted the halves:

- The P tap sits on MP1, an input-side device. When GP1 moves, I(MP1) changes at once, while I(MN1) follows only as OA1 moves EN, and EP with it. OA1 draws the difference through R_IN, 30 nA or 3 mV at SJIN at tt, and the core multiplies it by G_N at the output. This is the input share.
- The lag and larger overshoot of the copier split G_N and G_P by up to 2.9 dB at tt. This is the halves share.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv | 46.8 | 89.6 | 31.9 |
| GN2 50 % / 90 % after the step (µs) | 12.9 / 14.9 | 18.1 / 19.9 | 9.9 / 11.6 |
| GP1 50 % / 90 % after the step (µs) | 13.2 / 15.5 | 18.5 / 21.2 | 10.1 / 11.9 |
| GN2 / GP1 overshoot (%) | 13.5 / 20.8 | 11.2 / 17.4 | 15.4 / 23.7 |
| peak output difference (nA) | 469 | 822 | 353 |
| input share / halves share (nA) | 326 / 144 | 591 / 231 | 273 / 79 |
| largest split of the halves (dB) | −2.9 | 4.6 | −2.5 |
| settled output difference (nA) | 2.9 | 28.3 | −5.2 |
| step back down, down_step_mv | 24.6 | 35.8 | 19.4 |

The settled state is not the problem. The settled output differences give 0.29, 2.83 and −0.52 mV through R_OUT, close to the settled shifts of 0.29, 3.08 and −0.46 mV. Matching the N tap to the copier can only remove the halves share, which was under a third of the pulse. The pulse is reduced by moving both taps slowly, so that OA1 tracks EN and the copier tracks GN2.

## Attempts

| attempt | step_mv tt | ss_cold | ff_hot | down_step_mv tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| none | 46.8 | 89.6 | 31.9 | 24.6 | 35.8 | 19.4 |
| 1. N tap lagged to match the copier | 35.1 | 75.4 | 23.6 | 18.4 | 30.0 | 13.7 |
| 2. RC on the tap-copy gates, 4.1 pF, 4.5 µs | 7.8 | 15.0 | 5.7 | 16.7 | 27.2 | 12.3 |
| 3. RC on the tap-copy gates, 6.3 pF, 7 µs | 4.6 | 9.7 | 3.0 | 14.7 | 24.8 | 10.8 |

Attempts 1 and 2 were run with the same bench deck by ngspice on a netlist holding that attempt's ctrl_port. Attempt 3 is the cell as it stands.

1. The tap current and the replica N gates (MRB1 to MRB12) were moved to an internal node, which drove GN2 through 100 kΩ of res_high_po with 3 pF to GNB (about 0.35 µs). The 50 % points of GN2 and GP1 then agreed within 0.04 µs at every corner and the halves share at tt fell from 144 to 55 nA, but the input share stayed at 304 nA. The resistor also puts its thermal noise on one gate of the N pair. It was not kept.
2. The RC sections described above with 45 by 45 µm capacitors. The taps settle without overshoot, the tap lead falls to 1.9 %, and the input share at tt falls to 66 nA. This meets 20 mV at every corner, with 15.0 mV at ss_cold.
3. The same sections with 56 by 56 µm capacitors, kept for margin at ss_cold. Its figures follow.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv | 4.6 | 9.7 | 3.0 |
| GN2 50 % / 90 % after the step (µs) | 24.8 / 40.1 | 32.6 / 50.7 | 19.3 / 31.8 |
| GP1 50 % / 90 % after the step (µs) | 25.0 / 40.0 | 32.7 / 50.3 | 19.4 / 31.6 |
| GN2 / GP1 overshoot (%) | 0 / 0 | 0 / 0 | 0 / 0 |
| largest lead of GN2 over GP1, share of the move (%) | 1.0 | 0.7 | 1.0 |
| peak output difference (nA) | 45.6 | 88.8 | 34.2 |
| input share / halves share (nA) | 41.6 / 3.6 | 76.5 / 12.0 | 30.4 / 2.8 |
| largest split of the halves (dB) | 0.19 | 0.39 | 0.16 |
| largest shift of GNB / GPB (mV) | −0.08 / 0.16 | −0.10 / 0.21 | −0.07 / 0.16 |
| step back down, down_step_mv | 14.7 | 24.8 | 10.8 |
| input share / halves share down (nA) | −95.9 / −51.4 | −143 / −58.1 | −77.3 / −50.9 |

## Step back down

The tap copies run in weak inversion, so their current is an exponential of the filtered gate voltage. Going up, the tap current starts slowly and makes most of its move late, while the gain is still low. Going down, it falls fastest right after the step, while the gain is still +20 dB, and the copier lags more there. The step from +20 dB back to 0 dB therefore stays at 14.7 mV at tt and 24.8 mV at ss_cold, down from 24.6 and 35.8 mV. The stretch row covers the 0 to +20 dB step only, and down_step_mv is printed beside it without a limit. A longer lag helps the step down less than the step up: from attempt 2 to 3 the step down went from 27.2 to 24.8 mV at ss_cold, the step up from 15.0 to 9.7 mV.

## Limit on the lag

The quiet row measures the bias and tap gates 60 to 90 µs after a 0.25 V step at the −20 dB end, so a longer lag shows there as the tail of the move. With 7 µs it reads 0.132 mV at ss_cold, against 0.0026 mV before the change and a limit of 1 mV. A lag much above 7 µs would bring that tail towards the limit. The gain now reaches 90 % of a 0 to +20 dB step 40 µs after it at tt and 51 µs at ss_cold, against 15 and 20 µs before.

## Other rows after the change

| row | bench | tt | ss_cold | ff_hot | before the change |
|---|---|---|---|---|---|
| pm_ctrl (deg) | loop_ctrl | 57.8 | 48.6 | 57.1 | 20.2, 48.6, 54.7 |
| quiet (mV) | quiet | 0.026 | 0.132 | 0.0049 | 0.00004, 0.0026, 0.000006 |
| gain_law (dB) | gainlaw | 0.041 | 0.093 | not run | 0.041 at tt |
| halves (dB) | gainlaw | 0.087 | 0.385 | not run | 0.087 at tt |
| thd (%) | thd | 0.090 | 0.115 | not run | 0.090 at tt |
| thd_ends (%) | thd | 10.09 | 9.32 | not run | 10.09 at tt |
| bandwidth (dB) | bandwidth | 0.372 | 0.652 | 0.243 | 0.415 at tt |
| noise (µVrms) | noise | 18.38 | not run | not run | 18.39 at tt |
| startup settle_us | startup | 272.9 | 361.2 | not run | 302.2, 361.6 |

The "before" figures come from the same benches on the cells without the RC sections, at the corners listed. Only thd_ends is missed, as before. At VC − VCREF = ±0.75 V the V-to-I loop gains 1.1 to 2.4 degrees, and the common-mode loop gains 4.1 to 6.8 degrees at every control point and corner, because the RC sections load O1 and O2 a little above 20 kHz. At idle, where it has more than 86 degrees, the V-to-I loop loses up to 1.7 degrees. The worst margin at ss_cold is the balance loop at +0.75 V, 48.6 degrees with and without the sections. The 20.2 degrees at tt before the change and the bandwidth reading of 0.415 dB are wrong ac solutions, described in the note Single wrong ac solutions after the transient operating point. The noise bench gives 3.11 µVrms for ctrl_port with and without the sections.

## With the two-unit core and 150 kOhm resistors

Doubling the standby current and raising R_OUT by half triples I_S times R_OUT, so both the transient and the settled parts of the pulse grow. With the 7 us sections, and the copier's Miller capacitors at 9.8 and 8.5 pF (design note Copier margin at ss, -40 C with low capacitors), the feedthrough bench of the sign-off run at commit 5684502 gives:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv | 9.76 | 21.95 | 6.66 |
| settled_shift_mv | 0.83 | 9.17 | -0.86 |
| down_step_mv | 35.9 | 61.0 | 26.2 |
| gn2_t50_us, gp1_t50_us | 24.8, 25.0 | 32.6, 32.7 | 19.3, 19.4 |

At ss_cold the settled shift is the static split of the halves at +20 dB (0.31 dB, 56 nA of output difference), which no lag removes, so the stretch row is missed there by 2.0 mV. Lengthening the sections to 1.65 MOhm (about 10.5 us), tried with the earlier 4.4 and 5 pF Miller capacitors, gave 16.7 mV at ss_cold, but the quiet row, which reads the bias and tap gates 60 to 90 us after a 0.25 V step, then read 0.83 mV against its 1 mV limit, so the 7 us sections were kept. The step back down, from +20 to 0 dB, gives a larger pulse at every corner (printed as down_step_mv, no row); its taps move faster (gn2 t50 of 8.5 us at tt against 24.8 us for the step up). Its cause has not been studied.

## Step to each corner's +20 dB control

The figures above came from a fixed step of VC - VCREF by 0.5 V, which is +19.1 dB at tt but +23.7 dB at ss_cold (47.5 dB/V) and +16.3 dB at ff_hot (32.6 dB/V). The bench now finds the control that gives +20 dB at the corner by the search that the thd bench also uses (benches/plus20.spice: small-signal gain at 0.35 and 0.7 V, interpolation in dB, and a check of the gain there), steps from 0 dB to that control and, in its second run, back down from it. The post refuses a search that ends more than 0.3 dB from 20 dB. Figures from the whole sign-off run in CI at commit aab171f, on the extracted core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| control for +20 dB (V) | 0.525 | 0.424 | 0.614 |
| step_mv | 11.16 | 14.64 | 10.74 |
| settled shift (mV) | 0.89 | 6.78 | -1.34 |
| settled output difference (nA) | 5.9 | 41.4 | -10.0 |
| settled split of the halves (dB) | 0.028 | 0.279 | -0.038 |
| peak output difference (nA) | 74.6 | 89.3 | 80.6 |
| input share / halves share at the peak (nA) | 62.8 / 11.0 | 62.4 / 26.2 | 66.2 / 13.0 |
| largest split of the halves (dB) | 0.23 | 0.34 | 0.23 |
| step back down, down_step_mv | 40.9 | 40.8 | 43.1 |

The stretch row is met at every corner. At ss_cold the step that was 22.1 mV to +23.7 dB is 14.6 mV to +20 dB, and 6.8 mV of it is the settled shift, which is the halves' static split of 0.28 dB at +20 dB times the P input current (41 nA through R_OUT). The pulse itself is mostly the input share, as before. The step back down is about 41 mV at every corner. At tt the fixed 0.5 V step gave 36.3 mV on the extracted core at commit cf98e44 (`signoff sim signoff/caplog.toml feedthrough --corner tt`); the step now starts 25 mV higher, and the bench integrates by gear (benches/settled.spice) where it used trapezoidal steps. No row covers the step down, and its cause has not been studied further.
