.include vtoi.spice
.include tia.spice
.include wells.spice

.subckt caplog VIN VOUT VMID VC VCREF TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xopen VIN VOUT VMID VC VCREF TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sjin sjin sjout sjout sjin sjin sjout sjout caplog_open
.ends caplog

* both summing junctions come out twice so that the stability benches can
* open OA1's and OA2's loops at their inverting inputs, and each core drain
* comes out alone so that a bench can sense the halves; caplog ties them
.subckt caplog_open VIN VOUT VMID VC VCREF TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS SJIN SENSEIN SJOUT SENSEOUT SJINN SJINP SJOUTN SJOUTP
xvtoi VIN VMID SJIN SENSEIN EN IB1 VDD VSS vtoi
xcore SJINN SJINP SJOUTN SJOUTP EN EP GN1 GN2 GP1 GPB VDD VSS gain_core
xtia SJOUT SENSEOUT VMID VOUT IB2 VDD VSS tia
xbias EP EN GNB GPB IB1 IB2 IBC IU VDD VSS bias_gen
xctrl VC VCREF GNB GN2 GPB GP1 IBC VDD VSS ctrl_port
xtrim TRIM3 TRIM2 TRIM1 TRIM0 IU GNB GN1 VDD VSS trim_dac

xwells EN EP VDD VSS core_wells
.ends caplog_open
