caplog control feedthrough, 0 to +20 dB and back with no input
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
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
* small-signal gain either side of +20 dB
alterparam vin_ac=1
alterparam vcontrol=0.35
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
set gain_near = "$&gain"
alterparam vcontrol=0.7
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
set gain_far = "$&gain"

* control for +20 dB by interpolation in dB, then checked
let control_plus = 0.35 + 0.35*(20 - ($gain_near))/(($gain_far) - ($gain_near))
set control_plus = "$&control_plus"
echo "control_plus20_v = $control_plus"
alterparam vcontrol=$control_plus
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
echo "gain_plus20_db = $&gain"
alterparam vin_ac=0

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
