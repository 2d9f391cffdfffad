* well junctions of the drawn gain_core and bias_gen, which Magic does not
* extract; areas (um^2) and perimeters (um) are those drawn by layout/core.tcl
.subckt core_wells EN EP VDD VSS
xcore_pwell EN VDD caplog_junction_pw2dn area=2000 perim=185
xcore_dnwell VSS VDD caplog_junction_ps2dn area=2800 perim=212
xcore_nwell VSS EP caplog_junction_pd2nw area=3800 perim=255
xbias_pwell EN VDD caplog_junction_pw2dn area=200 perim=60
xbias_dnwell VSS VDD caplog_junction_ps2dn area=450 perim=90
.ends core_wells
