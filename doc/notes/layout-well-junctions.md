# Well junctions beside the extracted cells

Magic extracts no junction diodes, so the wells of gain_core and bias_gen on port nets (the core's p-well at EN, its deep n-well and its n-well at EP, the bias element's p-well at EN and the bias generator's deep n-well) are junction cards in `spice/wells.spice`, instanced beside the cells as core_wells. Magic does extract the wells' area capacitance as wiring, so on the extracted cells the cards counted that capacitance a second time.

## How the view sets the capacitance

The junction subcircuits of `spice/junctions.spice` take a `capacitance` parameter that scales cj and cjsw and nothing else, so leakage, breakdown and the corner switches stay the kit's. Each line of core_wells passes the parameter of the cell that draws the well, `gain_core_well_capacitance` or `bias_gen_well_capacitance`. Neither has a default. The value comes with the view of the cell that is simulated:

| View | Where the parameter is set | Value |
|---|---|---|
| schematic | `spice/gain_core_wells.spice` and `spice/bias_gen_wells.spice`, in the cell's `schematic` list | 1 |
| extracted | the last line of the folded netlist, written by `scripts/layout/fold.tcl` | 0 |

signoff copies a file's top-level `.param` cards into the run's cells.spice together with the cell's subcircuit, for the schematic list as for a project's own extraction, so each run carries exactly one value for each cell, the one of the view that it simulates. A deck that instances core_wells without either view of the cell stops on the undefined parameter. The schematic lists of both cells in signoff/caplog.toml, crossings/caplog_crossings.toml and signoff/caplog_core.toml name these files.

## Capacitance in both views

At commit 38cefbe the deck of `signoff sim signoff/caplog.toml loop_vtoi --corner tt`, run with and without `--schematic`, was run again in a copy of its run folder with the control block replaced by one operating point (control 0 V, idle) that prints each junction's capacitance (the diode's cd) and current:

| Junction | Nodes | Schematic | Extracted | Leakage, both views |
|---|---|---|---|---|
| core p-well | EN to VDD | 553.0 fF | 0 | 1.10 pA |
| bias element p-well | EN to VDD | 54.4 fF | 0 | 1.08 pA |
| core n-well | EP to VSS | 273.1 fF | 0 | 1.45 pA |
| core deep n-well | VDD to VSS | 195.4 fF | 0 | 1.98 pA |
| bias deep n-well | VDD to VSS | 78.6 fF | 0 | 1.87 pA |

In the extracted view, Magic's wiring holds 240.3 fF (gain_core) and 52.9 fF (bias_gen) from EN to VDD, and 347.9 fF and 57.5 fF from EP to VSS. EN and EP had carried both before.

Note that the two views do not agree on the wells' capacitance. Magic's technology file gives every well one area value of 120 aF/um2, with no sidewall and no bias dependence, while the kit's p-well to deep n-well card has 382 aF/um2 at zero bias. EN therefore carries about 0.3 pF less in the extracted view than the kit's card gives, and EP about 0.13 pF more.

## Effect on the figures

| Figure | Both counted | Extracted only |
|---|---|---|
| pm_vtoi, tt | 49.0 deg | 49.8 deg |
| pm_vtoi, ss_cold_low_rc, 1.62 V | 43.6 deg | 44.7 deg |
| pm_vtoi, ss_cold_low_rc, 1.98 V | not run | 42.6 deg |
| core_startup, tt, ss_cold, ff_hot | 318.5, 407.2, 247.5 us | 318.5, 407.2, 247.3 us |

All figures are from the extracted core. The right-hand column comes from `signoff sim` at commit 38cefbe (crossings/caplog_crossings.toml for the crossing) and from `signoff run signoff/caplog_core.toml` for core_startup. In the left-hand column pm_vtoi at tt is from `signoff sim` at commit cf98e44, the crossing figure is the one in the design note *OA1's loop margin on the extracted core*, and core_startup is the README's run at commit bbacd6d. With the capacitance counted once the crossing still missed pm_vtoi, which that note takes up.
