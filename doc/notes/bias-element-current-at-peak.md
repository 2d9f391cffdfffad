# Bias element current at the negative input peak

The V_BIAS element (MV) carries I_CELL minus the P-half current from EP to EN. At 0 dB with VIN at its -0.6 V peak both P core devices carry the peak current (6.7 uA each at ff, 85 C, 1.98 V), so with 44 fingers in MC3 (I_CELL of 21 uA at ff_hot and 19 uA at tt) MV fell from 20 uA at idle to 6.8 uA, and its gm from 384 to 136 uS. The element loop (`loop_bias`, case e) then had 43.0 deg at 480 kHz and the vtoi loop (`loop_vtoi`, case 8) 43.2 deg at 527 kHz at ff_hot. At tt the same two cases had 50.6 and 49.5 deg.

The two loops meet at that peak. The P half presents 250 uS at EP and OA1 holds its current, so EP stands still and a change at VBGATE moves EN instead, through MV as a source follower and through OA1. The element loop's plant is then mostly OA1's closed loop, whose phase is -29 deg at 500 kHz, and its crossover falls from 2.4 MHz at idle onto the vtoi crossover. In the other direction, OA1 reaches SJIN only through the P half at this peak. EP follows EN through the element loop at low frequency and through MV's gm alone above it, so EP/EN fell to 0.37 at -29 deg at 500 kHz. CE2 cannot bridge this gap because 250 uS at EP would need about 130 pF at 300 kHz. The -20 dB case at the same input peak kept 57 deg, because MP2 carries a tenth of the current there and MV is not starved.

MC3 now has 66 fingers, which gives I_CELL of 29 uA at tt, 32 uA at ff_hot and 26 uA at ss_cold. MV keeps 16, 17 and 14 uA at the peak, and 28 to 32 uA at idle and at the positive peak. The per-finger current and so the V_SD of MC3 are unchanged. At ff_hot the element loop's plant phase at 500 kHz is now -12 deg and EP/EN is 0.66 at -20 deg.

| Row | Corner | 44 fingers | 66 fingers |
|---|---|---|---|
| pm_bias | ff_hot | 43.0 deg | 59.0 deg |
| pm_bias | tt | 50.6 deg | 64.8 deg |
| pm_bias | ss_cold | 57.2 deg | 68.8 deg |
| pm_vtoi, case 8 | ff_hot | 43.2 deg | 56.2 deg |
| pm_vtoi, case 8 | tt | 49.5 deg | 61.3 deg |
| pm_vtoi, case 8 | ss_cold | 52.4 deg | 63.3 deg |
| power | tt | 129.8 uW | 146.9 uW |

The stronger MV lets EP follow EN further up in frequency, which also raises the vtoi crossover at the low end of the control range. At ff_hot with -0.75 V of control at the -0.6 V peak (case 2) the crossover moves from 1.13 to 1.31 MHz and the margin falls from 56.9 to 52.7 deg, which now sets the pm_vtoi row there. The pm_vtoi row is 57.0 deg at tt and 55.3 deg at ss_cold.

The extra I_CELL first added its mirror noise at EP. The bias generator's share of the output noise rose from 5.0 to 6.9 uVrms at tt and from 6.6 to 9.2 uVrms at ss_cold, where noise_budget went from 1.44 to 2.02 dB, outside its 1.5 dB limit, because the budget has no bias generator term. The largest parts were the NF diode MF3 (5.2 uVrms), which modulates MC1, and the reference pair MC1 and MC2 (4.4 and 3.7 uVrms), whose noise current the 66:1 mirror multiplied. Two changes took it out. MC1's gate is fed from NF through RCF (2.2 MOhm) with CF (20 pF) to VSS, which rolls the NF noise off near 3 kHz, and the reference now runs at 1.8 uA through 32 fingers of MC1 and four fingers of MC2, so the mirror ratio is 16.5 and I_CELL is unchanged.

| Figure | Corner | 44 fingers | 66 fingers, filtered, ratio 16.5 |
|---|---|---|---|
| bias generator share of the noise | tt | 5.0 uVrms | 3.5 uVrms |
| bias generator share of the noise | ss_cold | 6.6 uVrms | 4.5 uVrms |
| noise_budget | tt | 0.92 dB | 0.74 dB |
| noise_budget | ss_cold | 1.44 dB | 1.06 dB |
| noise | ss_cold | 17.1 uVrms | 16.4 uVrms |
| power | tt | 129.8 uW | 150.6 uW |

The last column comes from one signoff run of the schematic at the three corners, together with the ratio copier's new tail. THD at tt stays at 0.106 %.
