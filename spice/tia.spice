.subckt tia SJOUT SENSE VMID VOUT IB VDD VSS

* output resistor, equal to R_IN
XROUT VOUT SJOUT VSS sky130_fd_pr__res_high_po W=1 L=460 mult=1 m=1

* 1.2 pF across R_OUT cancels the SJOUT pole and puts the R_OUT*C_F pole at 880 kHz
XCF VOUT SJOUT sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 mult=1 m=1

XOA2 VMID SENSE VOUT CP CN IB VDD VSS ota_ab

* miller networks, one per output gate
* 7.2 pF each gives a 300 kHz crossover with 50 pF and 10 kOhm on VOUT
XCCP VOUT CPM sky130_fd_pr__cap_mim_m3_1 W=60 L=60 mult=1 m=1
* 10 kOhm moves the miller zero into the left half-plane, above the crossover
XRZP CPM CP VSS sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
XCCN VOUT CNM sky130_fd_pr__cap_mim_m3_1 W=60 L=60 mult=1 m=1
XRZN CNM CN VSS sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1

* estimated wire loads
CWSJ SJOUT VSS 20f
.ends
