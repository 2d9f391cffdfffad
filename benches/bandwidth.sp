caplog bandwidth at +20 dB gain
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vin) v(vout)
alterparam vin_ac=1

* secant search of the control voltage for +20 dB at 1 kHz; the post script
* rejects a search that ends away from 20 dB, because a single ac solution can
* come out wrong, as one did 1.4 dB low at tt
let previous = 0.25
let current = 0.75
let previous_gain = 0
let current_gain = 0
let middle = 0
let gain = 0
let steps = 0
alterparam vcontrol=$&previous
reset
ac lin 1 1k 1k
let previous_gain = db(v(vout)/v(vin))
alterparam vcontrol=$&current
reset
ac lin 1 1k 1k
let current_gain = db(v(vout)/v(vin))
while steps < 12
  if abs(current_gain - previous_gain) < 1e-9
    break
  end
  let middle = current - (current_gain - 20)*(current - previous)/(current_gain - previous_gain)
  if middle < 0
    let middle = 0
  end
  if middle > 0.75
    let middle = 0.75
  end
  let previous = current
  let previous_gain = current_gain
  let current = middle
  alterparam vcontrol=$&current
  reset
  ac lin 1 1k 1k
  let current_gain = db(v(vout)/v(vin))
  let steps = steps + 1
end
let middle = current
let gain = current_gain
echo "control_v = $&middle"
echo "gain_1k_db = $&gain"

ac dec 20 10 100k
write bandwidth.raw v(vin) v(vout)

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
