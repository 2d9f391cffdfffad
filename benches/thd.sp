caplog distortion, 1 kHz at 0 dB with 0.5 Vpp out, at +20 dB with 0.5 Vpp out and at -20 dB with 1.2 Vpp in, mid-code trim
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
.include benches/plus20.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vin) v(vout)

* 0 dB
alterparam vin_peak=0.25
reset
tran 1u 6m 0 1u
write thd.raw v(vin) v(vout)

* small-signal gain either side of -20 dB; +20 dB comes from benches/plus20.spice
alterparam vin_peak=0
alterparam vin_ac=1
alterparam vcontrol=-0.7
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
set gain_minus_far = "$&gain"
alterparam vcontrol=-0.35
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
set gain_minus_near = "$&gain"

* control for -20 dB by interpolation in dB, then checked
let control_minus = -0.7 + 0.35*(-20 - ($gain_minus_far))/(($gain_minus_near) - ($gain_minus_far))
set control_minus = "$&control_minus"
echo "control_minus20_v = $control_minus"
alterparam vcontrol=$control_minus
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
echo "gain_minus20_db = $&gain"

* +20 dB with 0.05 Vpp in, so 0.5 Vpp out
alterparam vin_ac=0
alterparam vcontrol=$control_plus
alterparam vin_peak=0.025
reset
tran 1u 6m 0 1u
write thd_plus20.raw v(vin) v(vout)

* -20 dB with 1.2 Vpp in
alterparam vcontrol=$control_minus
alterparam vin_peak=0.6
reset
tran 1u 6m 0 1u
write thd_minus20.raw v(vin) v(vout)

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
