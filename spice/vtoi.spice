.subckt vtoi VIN VMID SJIN SENSE EN IB VDD VSS

* input resistor, 100 kOhm so that 0.6 V at VIN is 6 uA in the core
XRIN VIN SJIN VSS sky130_fd_pr__res_high_po W=1 L=306.7 mult=1 m=1

* OA1 holds SJIN at VMID through the core
XOA1 VMID SENSE OA1OUT CP CN IB VDD VSS ota_ab

* 10 kOhm drive resistor, both halves of the core return through it to OA1
XRD OA1OUT EN VSS sky130_fd_pr__res_high_po W=1 L=29.6 mult=1 m=1

* miller networks, one per output gate
* 12.8 pF each holds the +20 dB response within 1 dB to 20 kHz at ss, -40 C,
* where the loop gain is lowest, and the low-end crossover near 2 MHz
XCCP OA1OUT CPM sky130_fd_pr__cap_mim_m3_1 W=80 L=80 mult=1 m=1
* 12.7 kOhm keeps the miller zero near the SJIN pole, 100 kOhm against 1.3 pF
XRZP CPM CP VSS sky130_fd_pr__res_high_po W=1 L=38 mult=1 m=1
XCCN OA1OUT CNM sky130_fd_pr__cap_mim_m3_1 W=80 L=80 mult=1 m=1
XRZN CNM CN VSS sky130_fd_pr__res_high_po W=1 L=38 mult=1 m=1

* estimated wire loads
CWSJ SJIN VSS 20f
CWOUT OA1OUT VSS 10f
.ends
