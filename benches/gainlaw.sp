caplog gain law, small-signal gain at 1 kHz over the control range
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog
btemperature temperature 0 v=temper

.control
set num_threads=1
set appendwrite
save v(vin) v(vout) v(vc) v(vcref) v(temperature)
alterparam vin_ac=1

* small-signal gain and dc half-gains at each control point
foreach control -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alterparam vcontrol=$control
  alterparam vin_offset=0
  reset
  ac lin 1 1k 1k
  write gainlaw_ac.raw v(vin) v(vout)
  let gain = mag(v(vout)/v(vin))
  set unit_offset = 0.25
  if gain > 1
    let unit = 0.25/gain
    set unit_offset = "$&unit"
  end
  foreach multiple 1 2 -1 -2
    let offset = $unit_offset*$multiple
    alterparam vin_offset=$&offset
    reset
    op
    write gainlaw_dc.raw v(vin) v(vout) v(vc) v(vcref) v(temperature)
  end
end

* the same sweep 5 K either side for the slope's temperature coefficient
alterparam vin_offset=0
reset
op
let nominal = v(temperature)
set nominal = "$&nominal"
foreach side -5 5
  let shifted = $nominal + $side
  set temperature_now = "$&shifted"
  foreach control -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
    alterparam vcontrol=$control
    reset
    option temp=$temperature_now
    ac lin 1 1k 1k
    write gainlaw_tc.raw v(vin) v(vout)
  end
end
.endc
.end
