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

The figures below come from one clean-clone run of `.ci/run` at commit aab171f, which ran `signoff run signoff/caplog.toml` and `signoff run signoff/caplog_core.toml` at their three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low resistors and capacitors). In that run gain_core and bias_gen are simulated from their extracted layouts (Magic, wiring capacitance, fingers folded; doc/layout.rst) with the leakage of their well junctions beside them, and ota_ab, ctrl_port and trim_dac from their schematics. signoff words these rows "on the schematic" because three leaf cells have no layout. The worst corner is the one that sets the row. The verdict was SIGNOFF OPEN, with the rows listed in signoff/pending still open, and the run caught the planted fault swapped_n_gates. No figure comes from the model yet.

| Row | Limit | tt | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt | at least 30 dB | 38.2 dB | tt only | extracted core | `function` |
| function | at least 30 dB | 38.2 dB | 32.5 dB (ff_hot) | extracted core | `function` |
| gain_lo | at most -20 dB | -28.8 dB | -24.4 dB (ff_hot) | extracted core | `gainlaw` |
| gain_hi | at least 20 dB | 28.5 dB | 24.4 dB (ff_hot) | extracted core | `gainlaw` |
| gain_law | at most 0.5 dB | 0.041 dB | 0.093 dB (ss_cold) | extracted core | `gainlaw` |
| slope | printed | 38.2 dB/V | 32.6 to 47.5 dB/V | extracted core | `gainlaw` |
| slope_tc | printed | -2849 ppm/K | -3954 to -2564 ppm/K | extracted core | `gainlaw` |
| halves (project row) | at most 0.5 dB | 0.087 dB | 0.384 dB (ss_cold) | extracted core | `gainlaw` |
| halves_mismatch (project row) | at most 0.5 dB | 0.012 to 0.257 dB over 20 samples | tt only | extracted core | `halves` |
| thd | at most 0.3 % | 0.057 % | 0.068 % (ss_cold) | extracted core | `thd` |
| thd_ends (project row) | at most 1 % | 4.91 %, missed | 5.72 % (ss_cold), missed | extracted core | `thd` |
| thd_trimmed | at most 0.5 % | 0.088 %, worst of 20 samples | tt only | extracted core | `trim` |
| thd_untrimmed | printed | 0.053 to 0.316 % over 20 samples | tt only | extracted core | `trim` |
| trim_code (project, printed) | printed | 0 to 10 over 20 samples | tt only | extracted core | `trim` |
| symmetry_mid (project, printed) | printed | -2.17 to 3.13 mV over 20 samples | tt only | extracted core | `trim` |
| symmetry_trimmed (project, printed) | printed | -0.58 to 0.71 mV over 20 samples | tt only | extracted core | `trim` |
| noise | at most 50 uVrms | 29.2 uVrms | 29.5 uVrms (ss_cold) | extracted core | `noise` |
| noise_budget | within 1.5 dB | 1.24 dB | 1.30 dB (ss_cold) | extracted core | `noise` |
| noise_typ (stretch) | at most 35 uVrms | 29.2 uVrms | tt only | extracted core | `noise` |
| bandwidth | at most 1 dB | 0.31 dB | 0.54 dB (ss_cold) | extracted core | `bandwidth` |
| headroom | at least 1.2 Vpp at 1.62 V | 1.52 Vpp | 1.52 Vpp (ff_hot) | extracted core | `headroom` |
| power | at most 250 uW | 149.7 uW, idle at 0 dB (VC = VCREF) | tt only | extracted core | `power` |
| pm_vtoi | at least 45 deg | 57.5 deg | 54.5 deg (ff_hot) | extracted core | `loop_vtoi` |
| pm_tia | at least 45 deg | 55.5 deg | 51.3 deg (ff_hot) | extracted core | `loop_tia` |
| pm_bias | at least 45 deg | 54.5 deg | 52.5 deg (ff_hot) | extracted core | `loop_bias` |
| pm_ctrl | at least 45 deg | 57.9 deg | 57.2 deg (ff_hot) | extracted core | `loop_ctrl` |
| startup | at most 500 us | 117 us | 298 us (ss_cold) | extracted core | `startup` |
| quiet (project row) | at most 1 mV | 0.027 mV | 0.166 mV (ss_cold) | extracted core | `quiet` |
| feedthrough (stretch) | at most 20 mV | 11.2 mV | 14.6 mV (ss_cold) | extracted core | `feedthrough` |
| model | within 0.3 dB | no model yet, open |  |  |  |
| core_startup | at most 500 us | 110 us | 158 us (ss_cold) | extracted core alone | `core_startup` of signoff/caplog_core.toml |

The idle supply power rises away from 0 dB and is highest at the ends of the control range. The power row is measured at 0 dB only.

The drawn core's own configuration, signoff/caplog_core.toml, gave SIGNOFF PASS in the same run: zero DRC errors and an LVS match for gain_core and bias_gen, the core_startup row above, and both of its planted faults caught. The layout fault pquad_well_at_vdd is caught by LVS. The fault startup_device_left_out, which leaves the bias generator's start-up device out of the schematic and the layout, is caught by core_startup at tt and ss_cold; at ff_hot the extracted core starts without it from its own leakage, which signoff/pending lists. The start-up posts judge settling only when the final currents lie in their standby bands, so a bias generator that never starts fails its row. The rows that are still open, with their reasons, are listed in signoff/pending, which CI prints. The run took 14.7 minutes on 8 cores and 105 CPU minutes of simulation; doc/cost.rst gives each bench's time per corner.

The crossings of the ranges (slow and cold or fast and hot at 1.62 V, passives against transistors, and the same at 1.98 V) are run outside CI by `make crossings`. Its run at commit a2e5579, on the drawn core, met every row at both supplies, and doc/crossings.rst gives the figures.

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

The flow needs the SKY130 PDK under `PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, netgen, KLayout, tclsh and `signoff`, the sign-off command that judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

    make typical    # builds the netlists and the layout and runs every bench of the whole VCA at the typical corner, over all cores
    make test       # the measurement library's tests

Other targets: `make layout` draws gain_core and bias_gen with Magic and extracts them (doc/layout.rst); `make signoff` runs the whole sign-off; `make crossings` runs each block's shortest bench at the crossings of the ranges at 1.62 and 1.98 V, outside CI (doc/crossings.rst); `make cost` writes doc/cost.rst from the logs of a whole sign-off run; `make slope` sweeps the slope factor of the core devices at -40, 27 and 85 C; `make density` sweeps the current ratio of core-type pairs for a fixed gate step against current, width and temperature; and `make oppoint` writes doc/operating_point.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells: ota_ab, gain_core, bias_gen, ctrl_port, trim_dac |
| spice | the SPICE levels above them (vtoi, tia, caplog), the well junctions and the drawn cells' wells |
| layout | the Magic script that draws gain_core and bias_gen |
| benches | ngspice testbenches, one for each figure, and their shared sources and loads |
| scripts | the Tcl measurement library, the benches' post-processing, the trim search and the extraction of the drawn cells |
| signoff | the sign-off configurations of the whole VCA and of the drawn core, their locked limits and the pending list |
| crossings | the configuration of the crossings of the ranges, run by `make crossings` outside CI |
| tests | tests of the measurement library on synthetic inputs, and the planted faults |
| doc | design review, layout, operating points, crossings, simulation time and design notes |
