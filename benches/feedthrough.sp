caplog control feedthrough, 0 to +20 dB and back with no input
.include spice/caplog.spice
.include benches/fixture.spice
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
save v(vout) v(vc) v(xdut.gn2) v(xdut.gp1) v(xdut.gnb) v(xdut.gpb) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
alterparam control_step=0.5
alterparam step_time=1m
reset
tran 1u 3m 0 1u
write feedthrough.raw v(vout) v(vc) v(xdut.gn2) v(xdut.gp1) v(xdut.gnb) v(xdut.gpb) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)

* the same step back down, from +20 to 0 dB
alterparam vcontrol=0.5
alterparam control_step=-0.5
reset
tran 1u 3m 0 1u
write feedthrough_down.raw v(vout) v(vc) v(xdut.gn2) v(xdut.gp1) v(xdut.gnb) v(xdut.gpb) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
.endc
.end
