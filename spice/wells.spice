* well junctions of the drawn gain_core and bias_gen, which Magic does not
* extract; areas (um^2) and perimeters (um) are those drawn by layout/core.tcl.
* Magic does extract the wells' area capacitance as wiring, so each cell's view
* sets its own well capacitance: 1 where the schematic is simulated, and 0 in
* the extracted netlist, where the junctions keep only their leakage.
.subckt core_wells EN EP VDD VSS
xcore_pwell EN VDD caplog_junction_pw2dn area=1873 perim=175.3 capacitance={gain_core_well_capacitance}
xcore_dnwell VSS VDD caplog_junction_ps2dn area=2157.2 perim=187.9 capacitance={gain_core_well_capacitance}
xcore_nwell VSS EP caplog_junction_pd2nw area=3454.5 perim=237.7 capacitance={gain_core_well_capacitance}
xbias_pwell EN VDD caplog_junction_pw2dn area=149.8 perim=49.2 capacitance={bias_gen_well_capacitance}
xbias_dnwell VSS VDD caplog_junction_ps2dn area=558.5 perim=94.8 capacitance={bias_gen_well_capacitance}
.ends core_wells
