caplog control feedthrough, 0 to +20 dB and back with no input
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
.include benches/plus20.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout sjout sjinn sjinp sjoutn sjoutp caplog_open

* each core drain through its own 0 V source, to read the halves through the step
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0

.control
set num_threads=1
save v(vin) v(vout) v(vc) v(xdut.gn2) v(xdut.gp1) v(xdut.gnb) v(xdut.gpb) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
* 0 to +20 dB
alterparam vcontrol=0
alterparam control_step=$control_plus
alterparam step_time=1m
reset
tran 1u 3m 0 1u
write feedthrough.raw v(vout) v(vc) v(xdut.gn2) v(xdut.gp1) v(xdut.gnb) v(xdut.gpb) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)

* the same step back down, from +20 to 0 dB
alterparam vcontrol=$control_plus
let control_down = -$control_plus
set control_down = "$&control_down"
alterparam control_step=$control_down
reset
tran 1u 3m 0 1u
write feedthrough_down.raw v(vout) v(vc) v(xdut.gn2) v(xdut.gp1) v(xdut.gnb) v(xdut.gpb) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
