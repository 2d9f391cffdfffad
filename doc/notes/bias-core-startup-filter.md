# Core start-up held back by the I_CELL gate filter

MC1 makes I_CELL from NFC, a copy of the reference node NF filtered by RCF (4800 um, 4.5 MOhm) and CF (20 pF), so that the reference's noise reaches EP only below about 1.5 kHz. While the reference comes up, the start-up path shorts RCF, so that NF charges CF directly, and it lets go of RCF once NFC has followed NF to its final value.

| Device | Size | Role |
|---|---|---|
| MS3 | nfet_01v8, W = 2 um in two fingers, L = 0.5 um | shorts RCF while BYPASS is high |
| MS4 | pfet_01v8, W = 1 um, L = 16 um | charges TIMER from VPB once the reference runs |
| MS5 | nfet_01v8, W = L = 1 um, gate on DB | holds TIMER at VSS while MS1 steers the divider current into VNB |
| MS6, MS7 | pfet_01v8 and nfet_01v8, W = L = 1 um | inverter from TIMER to BYPASS |
| CS1 | four cap_mim_m3_1 units of 20 x 20 um, 3.2 pF | timer capacitor |

During the supply ramp DB is high, MS5 holds TIMER at VSS, and BYPASS follows VDD. When the reference runs, MS2 pulls DB down and MS4 charges CS1 with 10 to 23 nA (ss_cold to ff_hot). NF's own current charges CF and MC1's gate through MS3 and then settles within microseconds through MF3's diode. BYPASS falls when TIMER crosses the inverter's threshold, and by then NFC sits at NF's final value. Because CS1 and CF are both MIM capacitors, the timer follows the slewing time over the capacitor corners. In the operating point MS4 has no voltage across it, BYPASS is at VSS and TIMER at VDD, so the path carries no current and adds no noise. MS3 has to conduct at 1.62 V and -40 C with its source near 0.67 V, which sets its size. The release has to come well before the 1 ms operating point that the whole VCA's benches settle to.

The table gives the timing on the schematic, from the deck that `signoff sim signoff/caplog_core.toml core_startup --schematic` wrote at commit 0b937f6, run with the nodes below saved. Times are counted from the fall of DB, and each cell gives the two ramps.

| Corner | NF within 5 mV of its final value | BYPASS falls | NFC - NF at the release |
|---|---|---|---|
| tt | 78 and 77 us | 137 us | 0.02 and 0.05 mV |
| ss_cold | 98 us | 190 us | 0.01 mV |
| ff_hot | 63 and 61 us | 104 and 103 us | 0.15 and 0.10 mV |

## Cause

core_startup holds EN through R_D at OA1's idle output level, so EN sits R_D·I_CELL above that source, and the core current is an exponential of GNB - EN. A 5% change of core current is 1.6 mV at EN at -40 C, which is 0.17 uA or 0.55% of I_CELL. MC1 runs near weak inversion, so NFC has to come within about half a millivolt of its final value. Without the short, NF jumps by about 0.67 V when the reference starts (about 110 us into the run at ss_cold), and NFC closes that through RCF, with a time constant of about 70 us at ss_cold and 2400 um. In the whole VCA, OA1 holds the core current through EN directly, so the filter costs far less there. RCF had been cut from 2400 to 1500 um to pass core_startup, at the cost of 0.04 dB of noise_budget at ss_cold.

## Attempts

The schematic rows come from the deck that `signoff sim signoff/caplog_core.toml core_startup --schematic` wrote at each corner, run with ngspice after editing its netlist, except those marked with a commit, which are that command itself. The extracted rows are `signoff sim signoff/caplog_core.toml core_startup --corner tt,ss_cold,ff_hot`. Each figure is the worse of the two ramps, in us.

| Start-up path | RCF | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| MS1 alone (commit cf98e44) | 1500 um | schematic | 301.7 | 383.8 | 234.2 |
| MS1 alone (commit cf98e44) | 1500 um | extracted | 318.5 | 407.2 | 247.5 |
| MS1 alone | 2400 um | schematic | 437.7 | 551.8 | 338.6 |
| follower from VDD into NFC, gate on DB, W = 1 um | 2400 um | schematic | 381.7 | 469.8 | 302.6 |
| the same, W = 20 um | 2400 um | schematic | 351.7 | 434.6 | 279.2 |
| RCF shorted by MS3, timer of 1.8 pF and an L = 8 um source | 2400 um | schematic | 417.7 | 529.6 | 319.0 |
| RCF shorted by MS3, timer as built (commit fdc8639) | 2400 um | schematic | 103.3 | 147.2 | 78.6 |
| the same, BYPASS on a spine beside NF | 2400 um | extracted | 187.0 | 250.1 | 146.5 |
| the same, start-up devices placed together (commit fdc8639) | 2400 um | extracted | 110.2 | 157.9 | 82.7 |
| as built (commit 0b937f6) | 4800 um | schematic | 103.7 | 148.0 | 78.0 |
| as built (commit 0b937f6) | 4800 um | extracted | 110.2 | 158.5 | 82.9 |

The follower charges NFC only to DB less its own threshold, 0.53 V at ss_cold against 0.67 V, so RCF still had 145 mV to close. With MS3 released by an ideal source 60, 100 and 150 us after the ramp at ss_cold, core_startup was 545.9, 478.3 and 146.8 us, so the short must last until NF has finished slewing. The first timer ran out 60 us after the reference started, while NF was still slewing. In the first layout BYPASS ran on a metal4 spine beside NF's, with 36 fF between them, and the falling edge of BYPASS pulled NF down while MS3 still conducted, which stepped the P half's current by 5.0% at ss_cold. With the start-up devices placed together (see the floorplan note) the coupling is 3 fF and the step at release is at most 1.4%.

## Filter length

With the start-up no longer waiting on the filter, RCF is set by noise. Doubling it from 2400 to 4800 um left core_startup at ss_cold unchanged (157.9 against 158.5 us) and did not widen the cell, because the resistor row is not its widest. Runs of `signoff sim signoff/caplog.toml noise` on the extracted core:

| RCF | Commit | noise, tt / ss_cold / ff_hot | noise_budget, tt / ss_cold / ff_hot | bias generator's share, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 1500 um, MS1 alone | cf98e44 | 29.41 / 29.83 / 28.35 uVrms | 1.317 / 1.396 / 1.052 dB | 6.31 / 8.14 / 5.06 uVrms |
| 2400 um | fdc8639 | 29.33 / 29.72 / 28.29 uVrms | 1.294 / 1.365 / 1.034 dB | 5.93 / 7.74 / 4.72 uVrms |
| 4800 um | 0b937f6 | 29.25 / 29.57 / 28.23 uVrms | 1.271 / 1.321 / 1.016 dB | 5.52 / 7.11 / 4.36 uVrms |

## Effect on the whole VCA

Runs of `signoff sim signoff/caplog.toml BENCH --corner tt,ss_cold,ff_hot` on the extracted core:

| Figure | Commit cf98e44, tt / ss_cold / ff_hot | Commit 0b937f6, tt / ss_cold / ff_hot |
|---|---|---|
| startup | 210.8 / 294.7 / 151.8 us | 117.2 / 298.7 / 71.6 us |
| pm_bias | 56.5 / 54.1 / 55.8 deg | 54.3 / 57.0 / 53.5 deg |

The whole VCA's start-up at ss_cold is set by the amplifiers, not by the filter: VOUT sits at VSS from about 200 to 350 us after the ramp, and the supply current settles only once it recovers. pm_bias moved by up to 3 degrees already at commit fdc8639 (54.3 / 57.0 / 53.5 deg), although the start-up path carries no current at the operating point; the cause was not traced. At the crossings of crossings/caplog_crossings.toml, run with `signoff sim crossings/caplog_crossings.toml startup` at commit 0b937f6, the whole VCA started within 82.1 to 256.7 us at 1.62 V and within 153.8 to 203.7 us at 1.98 V (ss_cold_low_rc and ff_hot_high_rc only).

## Start-up without MS1

The planted fault startup_device_left_out removes MS1 from the schematic and the layout. At tt and ss_cold the reference never starts, and the core's drain currents end far outside their standby band (2.7 uA in the N half at tt, 10 nA in the P half at ss_cold), so core_startup gives the whole run, 1000 us. At ff_hot the extracted core still starts 40 to 80 us after the ramp, because the PTAT reference regenerates from its own leakage at 85 C (IB1 grows from 0.5 nA to its full current), and on the schematic the same copy starts about 650 us after the ramp. The fault therefore fails core_startup at tt and ss_cold only, and the escape at ff_hot is listed in signoff/pending. A whole VCA without MS1 does not rest at leakage either: its supply current is 360 uA at tt and 82 uA at the cold corners, where a started VCA draws 65 to 87 uA, while its core drain currents end at 10 to 30 nA at the cold corners (the P half's at 11 nA at tt). The whole VCA's start-up post therefore also requires the core's drain currents in their band.
