* control that gives +20 dB at this corner, for the benches that include it:
* small-signal gain at 0.35 and 0.7 V, interpolation in dB, and a check there.
* The block runs before the bench's own and leaves $control_plus set.
.control
set num_threads=1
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

let control_plus = 0.35 + 0.35*(20 - ($gain_near))/(($gain_far) - ($gain_near))
set control_plus = "$&control_plus"
echo "control_plus20_v = $control_plus"
alterparam vcontrol=$control_plus
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
echo "gain_plus20_db = $&gain"
alterparam vin_ac=0
alterparam vcontrol=0
.endc
