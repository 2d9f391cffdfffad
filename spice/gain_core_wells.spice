* gain_core's schematic draws no wells, so the junctions beside it carry their
* capacitance; the extracted netlist sets this to 0 (scripts/layout/fold.tcl)
.param gain_core_well_capacitance=1
