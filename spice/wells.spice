* well junctions of the drawn gain_core and bias_gen, which Magic does not
* extract; areas (um^2) and perimeters (um) are those drawn by layout/core.tcl.
* Magic does extract the wells' area capacitance as wiring, so on the extracted
* cells these cards count it twice (0.24 pF at EN and 0.35 pF at EP in the core);
* they stay for the junctions' leakage at 85 C.
.subckt core_wells EN EP VDD VSS
xcore_pwell EN VDD caplog_junction_pw2dn area=1873 perim=175.3
xcore_dnwell VSS VDD caplog_junction_ps2dn area=2157.2 perim=187.9
xcore_nwell VSS EP caplog_junction_pd2nw area=3454.5 perim=237.7
xbias_pwell EN VDD caplog_junction_pw2dn area=149.8 perim=49.2
xbias_dnwell VSS VDD caplog_junction_ps2dn area=558.5 perim=94.8
.ends core_wells
