# Gain-end distortion of the core

At ±20 dB the log and antilog devices of a half carry currents a decade apart, and the signal drives the larger of them from its standby current to several times that. The current ratio of a pfet_01v8 pair for a fixed gate step falls steeply over this range, and that of an nfet_01v8 pair falls a little (see "Current density of the core devices"). The P half's gain at its signal peak therefore sags below G_N, the copier matches the halves only at standby, and the second harmonic follows. The project row thd_ends holds the worst of two cases at 1 %: +20 dB with 0.5 Vpp out and -20 dB with 1.2 Vpp in, each at the control that gives exactly that gain at the corner, 1 kHz, mid-code trim.

Every figure below comes from the schematic and the thd bench, `signoff sim signoff/caplog.toml thd --corner CORNER`, unless another bench is named, which was run the same way. The THD columns give the total, with the second harmonic in parentheses.

| Circuit | Corner | +20 dB | -20 dB | 0 dB |
|---|---|---|---|---|
| before the change | tt | 4.82 (4.66) % | 10.09 (9.55) % | 0.090 % |
| before the change | ss_cold | 6.73 (6.56) % | 9.32 (8.95) % | 0.115 % |
| before the change | ff_hot | 2.89 (2.74) % | 6.39 (5.92) % | 0.077 % |

## Attempt 1: P pair at L=8

The sweep shows the pfet pair holding one ratio from about 100 nA to 1 uA at 27 C when a 200/8 device is used, so MP1 and MP2 became 200/8 (eight 25 um fingers), the copier's P replicas (MRC, MRD) the same, and bias_gen's MQP 50/8 in two fingers, all at the core's density. The well junction areas were scaled to the new devices.

At tt the whole VCA went into a limit cycle at 130 to 150 kHz. In a 200 us transient at 0 dB with no input, GPB moved by 0.46 Vpp, GP1 by 0.50 Vpp and the copier's RP by 0.57 Vpp, and the 0 dB run of the thd bench gave 9.8 % THD. With three replica copies per group instead of twelve, which keeps the replicas' gate area, RP still moved by 0.52 Vpp and B2 by 0.82 Vpp. With the core and MQP at 200/8 but the copier's P replicas left at 800/0.5, the same transient was quiet (below 2 nV), so the copier's feed and balance loops are the ones that break. At 0.25 uA a 200/8 pfet has 4.3 uS against 4.6 pF of gate capacitance, a pole near 150 kHz, while the 800/0.5 device has 6.5 uS against 0.83 pF (1.25 MHz), and the copier's loops are compensated for the latter. The ±20 dB cases were not run.

The sweep also puts V_SG of a 200/8 device 0.25 V above that of the core device at -40 C, which would take GPB from 0.48 V to about 0.23 V at ss_cold and GP1 lower still at -20 dB. That was not simulated. A P pair on the flat region of its ratio therefore needs new compensation of the copier's loops and more room for the P gates, and the attempt was dropped.

## Attempt 2: standby current doubled at the same density

The even-order error grows with the excursion of the conducting half against its standby current. Each core device became two units in parallel (MN1A and MN1B at 400/0.5, MP1A and MP1B at 800/0.5, and so on), so bias_gen's replicas, which set the core's density, now give I_S of about 0.48 uA at tt, and the copier's twelve units per group act as six core copies at unchanged currents. The signal swing against the standby current halves.

| Corner | +20 dB | -20 dB | 0 dB |
|---|---|---|---|
| tt | 2.86 (2.81) % | 6.73 (6.41) % | 0.059 % |
| ss_cold | 4.33 (4.28) % | 7.41 (7.17) % | 0.073 % |
| ff_hot | 1.64 (1.60) % | 4.00 (3.74) % | 0.050 % |

Other rows at tt: the vtoi loop missed its row with 44.8 deg (57.4 deg before) at VC - VCREF = -0.75 V with VIN at +0.6 V, crossing over at 1.5 MHz, because the core's transconductance raises OA1's loop gain at the low end. Output noise rose from 18.4 to 21.9 uVrms with noise_budget at 0.93 dB (21.9 uVrms and 1.11 dB at ss_cold), pm_bias fell from 63.3 to 57.2 deg, pm_tia from 62.2 to 58.8 deg, and the control-step feedthrough (stretch row) rose from 47 to 68 mV. Function, gain law, halves, headroom, power, start-up and quiet did not move noticeably.

## Attempt 3: R_IN and R_OUT at 150 kOhm on top of attempt 2

Raising R_IN and R_OUT together cuts the signal current again, to 4 uA at 0.6 V. The noise terms were scaled by hand before the change, with r the resistor factor and s the standby factor. In noise power the resistor terms grow as r, the core's shot and flicker terms as r²s, and the one-gate networks (R_TN, the copier, R_SYM), which the budget does not carry, as r²s². From attempt 2 at ss_cold this gave 29.1 uVrms and a budget error of 1.15 dB for r = 1.5. With r = 2 the budget error would have been near 1.6 dB at tt and outside its 1.5 dB window, and with three core units (s = 3, r = 1) near 1.6 dB at ss_cold.

R_IN and R_OUT are res_high_po 460/1 (149.8 kOhm at tt in the noise bench). C_F is 1.2 pF, so that R_OUT times C_F stays at 880 kHz. OA1's Miller capacitors follow the loop gain: at 19.2 pF the vtoi loop kept only 45.1 deg at ff_hot and 47.6 deg at ss_cold, so they are 25.6 pF, with R_Z unchanged so that the Miller zero moves down with the SJIN pole.

| Corner | +20 dB | -20 dB | 0 dB |
|---|---|---|---|
| tt | 2.01 (1.99) % | 4.89 (4.71) % | 0.056 % |
| ss_cold | 3.11 (3.09) % | 5.69 (5.54) % | 0.067 % |
| ff_hot | 1.14 (1.13) % | 2.88 (2.73) % | 0.048 % |

Every bench of the whole VCA was run at the three corners on this circuit. The rows that moved are below, against the figures before the change (the tt figure and the worst corner).

| Row | Before, tt | Before, worst | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| noise | 18.4 uVrms | 18.4 uVrms | 29.4 uVrms | 29.7 uVrms | 28.3 uVrms |
| noise_budget | 0.54 dB | 0.88 dB | 1.29 dB | 1.34 dB | 1.03 dB |
| pm_vtoi | 57.4 deg | 56.4 deg | 55.6 deg | 54.7 deg | 56.5 deg |
| pm_tia | 62.2 deg | 58.3 deg | 55.4 deg | 59.7 deg | 51.3 deg |
| pm_bias | 63.3 deg | 58.1 deg | 56.7 deg | 69.7 deg | 66.5 deg |
| bandwidth | 0.37 dB | 0.65 dB | 0.33 dB | 0.58 dB | 0.23 dB |
| feedthrough (stretch) | 47 mV | 90 mV | 113 mV | 205 mV | 77 mV |

Function, gain law, halves, headroom, power, pm_ctrl, start-up and quiet stay within a few percent of their former figures. The feedthrough grows with I_S times R_OUT, which this attempt triples, because the pulse comes from the halves parting during a control step.

## Circuit means

No circuit that holds the P half on one exponential was built. The error is a gain that depends on the P half's current, and its correction must scale with ln G and change sign with it. A copier whose replicas carried the core's instantaneous currents would follow the N half, whose currents fall when the P half conducts, so it would need an inverting path in the copier's amplifiers. A source resistor in the P device that carries the smaller current corrects one gain end and adds to the error at the other. A standby current that grows with |VC - VCREF| would cut the excursion at the ends without adding noise at 0 dB, but it needs the control voltage in bias_gen and a rectifier that the blocks do not have. Each of these changes the control port or adds a block.

## Result

Attempt 3 is kept. Its worst case is 5.69 % at -20 dB at ss_cold, and the worst +20 dB case is 3.11 %, also at ss_cold, so thd_ends stays open. Over the last two circuits the -20 dB figure fell only as the swing against the standby current to a power of 0.3 to 0.7, depending on the corner, so 1 % would need that ratio more than ten times lower again, at a cost in noise and control feedthrough that the rows do not allow. The alternative is a P half that tracks the N half at its signal peak, which needs one of the circuit changes above.
