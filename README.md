# Caplog

Caplog is an exponential-gain audio VCA for the compander loop of a wireless-microphone transmitter on SKY130. It passes audio from VIN to VOUT with a gain of -20 to +20 dB that is linear in dB with VC - VCREF, from one supply of 1.62 to 1.98 V over -40 to 85 C. The gain cell is a complementary log-antilog (Blackmer) core of nfet_01v8 and pfet_01v8 pairs in weak inversion, whose P half follows the N half through a replica ratio copier, so that both halves keep the same gain over process and temperature without a trimmed ratio. A 4-bit PTAT symmetry trim corrects the core's mismatch.

```
          R_IN  SJIN  +-----------+  SJOUT        R_OUT
  VIN ---/\/\/---+----| gain_core |----+----+---/\/\/---+
                 |    | MN1   MN2 |    |    |           |
           +-----+    | MP1   MP2 |    | +-----+        |
  VMID --->| OA1 |    +-----------+    +-| OA2 |--------+--- VOUT
           | vtoi|--R_D--> EN   EP <--   | tia |
           +-----+       bias_gen: I_CELL, V_BIAS, GNB, GPB, I_U
  VC, VCREF ---> ctrl_port: GN2 tap, P-tap ratio copier (GP1)
  TRIM[3:0] ---> trim_dac: I_U units into R_SYM (GN1)
```

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with junction areas and estimated wire loads, SPICE above them), simulated by one `signoff run -j 5 signoff/caplog.toml` at commit 5684502 (the sign-off run that CI makes), at its three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low resistors and capacitors). The worst corner is the one that sets the row. Its verdict was SIGNOFF OPEN, with the rows listed in signoff/pending still open. No figure comes from the model or an extracted layout yet.

| Row | Limit | tt | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt | at least 30 dB | 38.2 dB | tt only | schematic | `function` |
| function | at least 30 dB | 38.2 dB | 32.5 dB (ff_hot) | schematic | `function` |
| gain_lo | at most -20 dB | -28.8 dB | -24.4 dB (ff_hot) | schematic | `gainlaw` |
| gain_hi | at least 20 dB | 28.5 dB | 24.4 dB (ff_hot) | schematic | `gainlaw` |
| gain_law | at most 0.5 dB | 0.041 dB | 0.093 dB (ss_cold) | schematic | `gainlaw` |
| slope | printed | 38.2 dB/V | 32.6 to 47.5 dB/V | schematic | `gainlaw` |
| slope_tc | printed | -2848 ppm/K | -3957 to -2564 ppm/K | schematic | `gainlaw` |
| halves (project row) | at most 0.5 dB | 0.087 dB | 0.384 dB (ss_cold) | schematic | `gainlaw` |
| halves_mismatch (project row) | at most 0.5 dB | 0.050 to 0.291 dB over 20 samples | tt only | schematic | `halves` |
| thd | at most 0.3 % | 0.056 % | 0.067 % (ss_cold) | schematic | `thd` |
| thd_ends (project row) | at most 1 % | 4.89 %, missed | 5.69 % (ss_cold), missed | schematic | `thd` |
| thd_trimmed | at most 0.5 % | 0.097 %, worst of 20 samples | tt only | schematic | `trim` |
| thd_untrimmed | printed | 0.053 to 0.324 % over 20 samples | tt only | schematic | `trim` |
| trim_code (project, printed) | printed | 0 to 10 over 20 samples | tt only | schematic | `trim` |
| symmetry_mid (project, printed) | printed | -3.17 to 3.19 mV over 20 samples | tt only | schematic | `trim` |
| symmetry_trimmed (project, printed) | printed | -0.76 to 0.66 mV over 20 samples | tt only | schematic | `trim` |
| noise | at most 50 uVrms | 29.4 uVrms | 29.7 uVrms (ss_cold) | schematic | `noise` |
| noise_budget | within 1.5 dB | 1.29 dB | 1.35 dB (ss_cold) | schematic | `noise` |
| noise_typ (stretch) | at most 35 uVrms | 29.4 uVrms | tt only | schematic | `noise` |
| bandwidth | at most 1 dB | 0.35 dB | 0.56 dB (ss_cold) | schematic | `bandwidth` |
| headroom | at least 1.2 Vpp at 1.62 V | 1.52 Vpp | 1.52 Vpp (ff_hot) | schematic | `headroom` |
| power | at most 250 uW | 150.6 uW | tt only | schematic | `power` |
| pm_vtoi | at least 45 deg | 54.9 deg | 54.2 deg (ff_hot) | schematic | `loop_vtoi` |
| pm_tia | at least 45 deg | 55.5 deg | 51.4 deg (ff_hot) | schematic | `loop_tia` |
| pm_bias | at least 45 deg | 67.1 deg | 66.2 deg (ff_hot) | schematic | `loop_bias` |
| pm_ctrl | at least 45 deg | 57.8 deg | 57.1 deg (ff_hot) | schematic | `loop_ctrl` |
| startup | at most 500 us | 271 us | 361 us (ss_cold) | schematic | `startup` |
| quiet (project row) | at most 1 mV | 0.027 mV | 0.167 mV (ss_cold) | schematic | `quiet` |
| feedthrough (stretch) | at most 20 mV | 9.8 mV | 22.0 mV (ss_cold), missed | schematic | `feedthrough` |
| model | within 0.3 dB | no model yet, open |  |  |  |

The rows that are still open, with their reasons, are listed in signoff/pending, which CI prints. The same run caught the planted fault swapped_n_gates. The crossings of the ranges (slow and cold or fast and hot at 1.62 V, and passives against transistors) are run outside CI by `make crossings`; their figures and the run that made them are in doc/crossings.rst.

## Pins

| Pin | Direction | Range |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | input | VMID +/- 0.6 V, 150 kOhm to the summing junction |
| VOUT | output | VMID +/- 0.6 V into 10 kOhm to mid-rail and 50 pF |
| VMID | input | mid-rail signal ground, gates only |
| VC | input | VCREF +/- 0.75 V, 100 kOhm or more |
| VCREF | input | 0.6 V to VDD - 0.6 V, normally VMID, gates only |
| TRIM[3:0] | input | static CMOS levels; TRIM3 is the sign, TRIM[2:0] the magnitude; 1000 is mid-code |

## Set-up and use

The flow needs the SKY130 PDK under `PDK_ROOT` (default /opt/pdk), ngspice, xschem, tclsh and `signoff`, the sign-off command that judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

    make typical    # builds the netlists and runs every bench of the whole VCA at the typical corner
    make test       # the measurement library's tests

Other targets: `make signoff` runs the whole sign-off; `make crossings` runs each block's shortest bench at the crossings of the ranges, and the passive crossings again at 1.98 V, outside CI (doc/crossings.rst); `make slope` sweeps the slope factor of the core devices at -40, 27 and 85 C; `make density` sweeps the current ratio of core-type pairs for a fixed gate step against current, width and temperature; and `make oppoint` writes doc/operating_point.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells: ota_ab, gain_core, bias_gen, ctrl_port, trim_dac |
| spice | the SPICE levels above them (vtoi, tia, caplog) and the well junctions |
| benches | ngspice testbenches, one for each figure, and their shared sources and loads |
| scripts | the Tcl measurement library, the benches' post-processing and the trim search |
| signoff | the sign-off configuration, its locked limits and the pending list |
| crossings | the configuration of the crossings of the ranges, run by `make crossings` outside CI |
| tests | tests of the measurement library on synthetic inputs, and the planted faults |
| doc | design review, operating points and design notes |
