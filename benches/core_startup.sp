gain core with its bias generator alone, start-up from all-zero with a 100 us and a 10 us supply ramp
.include spice/junctions.spice
.include spice/wells.spice

* gear, because trapezoidal steps leave the supply and drain currents ringing
* from step to step by several percent, which a 5 % settling band would read
.option method=gear
.param ramp=100u

* OA1's idle output from the whole VCA's operating point at each corner's supply
.param oa1_idle={vdd < 1.7 ? 0.363 : vdd > 1.9 ? 0.506 : 0.434}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
bmid vmid 0 v=v(vdd)/2
boa1 oa1 0 v={oa1_idle}*v(vdd)/{vdd}

* summing junctions through R_IN and R_OUT, EN through R_D
xrin vmid sjin vss sky130_fd_pr__res_high_po W=1 L=460
xrout vmid sjout vss sky130_fd_pr__res_high_po W=1 L=460
xrd oa1 en vss sky130_fd_pr__res_high_po W=1 L=29.6
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0

* gates at 0 dB: GN1 through R_SYM, GN2 and GP1 through tap resistors, GP2 on GPB
xrsym gnb gn1 vss sky130_fd_pr__res_high_po W=1.41 L=16.5
xrtn gnb gn2 vss sky130_fd_pr__res_high_po W=1.41 L=14.44
xrtp gpb gp1 vss sky130_fd_pr__res_high_po W=1.41 L=14.44

* bias outputs into loads near the OTAs' and ports' input levels
rib1 ib1 0 400k
rib2 ib2 0 400k
ribc ibc 0 400k
riu iu 0 4meg

xcore sjinn sjinp sjoutn sjoutp en ep gn1 gn2 gp1 gpb vdd vss gain_core
xbias ep en gnb gpb ib1 ib2 ibc iu vdd vss bias_gen
xwells en ep vdd vss core_wells

.control
set num_threads=1
save v(vdd) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp) v(en) v(ep) v(gnb) v(gpb)
tran 0.2u 1.1m 0 0.2u uic
write core_startup_slow.raw v(vdd) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp) v(en) v(ep) v(gnb) v(gpb)
alterparam ramp=10u
reset
tran 0.2u 1.01m 0 0.2u uic
write core_startup_fast.raw v(vdd) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp) v(en) v(ep) v(gnb) v(gpb)

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
