caplog bandwidth at +20 dB gain
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vin) v(vout)
alterparam vin_ac=1

* bisect the control voltage for +20 dB at 1 kHz
let low = 0
let high = 0.75
let steps = 0
while steps < 24
  let middle = (low + high)/2
  alterparam vcontrol=$&middle
  reset
  ac lin 1 1k 1k
  let gain = db(v(vout)/v(vin))
  if gain > 20
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end
echo "control_v = $&middle"
echo "gain_1k_db = $&gain"

ac dec 20 10 100k
write bandwidth.raw v(vin) v(vout)
.endc
.end
