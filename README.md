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

RESULTS

## Pins

| Pin | Direction | Range |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | input | VMID +/- 0.6 V, 100 kOhm to the summing junction |
| VOUT | output | VMID +/- 0.6 V into 10 kOhm to mid-rail and 50 pF |
| VMID | input | mid-rail signal ground, gates only |
| VC | input | VCREF +/- 0.75 V, 100 kOhm or more |
| VCREF | input | 0.6 V to VDD - 0.6 V, normally VMID, gates only |
| TRIM[3:0] | input | static CMOS levels; TRIM3 is the sign, TRIM[2:0] the magnitude; 1000 is mid-code |

## Set-up and use

The flow needs the SKY130 PDK under `PDK_ROOT` (default /opt/pdk), ngspice, xschem, tclsh and `signoff`, the sign-off command that judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

    make typical    # builds the netlists and runs every bench of the whole VCA at the typical corner
    make test       # the measurement library's tests

Other targets: `make signoff` runs the whole sign-off, `make slope` sweeps the slope factor of the core devices at -40, 27 and 85 C, and `make oppoint` writes doc/operating_point.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells: ota_ab, gain_core, bias_gen, ctrl_port, trim_dac |
| spice | the SPICE levels above them (vtoi, tia, caplog) and the well junctions |
| benches | ngspice testbenches, one for each figure, and their shared sources and loads |
| scripts | the Tcl measurement library, the benches' post-processing and the trim search |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | tests of the measurement library on synthetic inputs, and the planted faults |
| doc | design review, operating points and design notes |
