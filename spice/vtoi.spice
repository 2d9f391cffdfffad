.subckt vtoi VIN VMID SJIN SENSE EN IB VDD VSS

* input resistor, 150 kOhm so that 0.6 V at VIN is 4 uA in the core
XRIN VIN SJIN VSS sky130_fd_pr__res_high_po W=1 L=460 mult=1 m=1

* OA1 holds SJIN at VMID through the core
XOA1 VMID SENSE OA1OUT CP CN IB VDD VSS ota_ab

* 10 kOhm drive resistor, both halves of the core return through it to OA1
XRD OA1OUT EN VSS sky130_fd_pr__res_high_po W=1 L=29.6 mult=1 m=1
* 4.1 pF across R_D leads EN ahead of OA1's output by 11 to 14 deg at the
* low-end crossover (1.3 to 2 MHz); its zero near 4 MHz leaves the audio band alone
XCD OA1OUT EN sky130_fd_pr__cap_mim_m3_1 W=45 L=45 mult=1 m=1

* miller networks, one per output gate
* 25.6 pF each holds the low-end crossover near 1.3 MHz against the loop gain
* of 150 kOhm and the two-unit core, and the +20 dB response within 1 dB to
* 20 kHz at ss, -40 C, where the loop gain is lowest
XCCP OA1OUT CPM sky130_fd_pr__cap_mim_m3_1 W=113 L=113 mult=1 m=1
* 12.7 kOhm puts the miller zero near the SJIN pole of 150 kOhm against the core drains
XRZP CPM CP VSS sky130_fd_pr__res_high_po W=1 L=38 mult=1 m=1
XCCN OA1OUT CNM sky130_fd_pr__cap_mim_m3_1 W=113 L=113 mult=1 m=1
XRZN CNM CN VSS sky130_fd_pr__res_high_po W=1 L=38 mult=1 m=1

* estimated wire loads
CWSJ SJIN VSS 20f
CWOUT OA1OUT VSS 10f
.ends
