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
save v(vin) v(vout) v(temperature)
alterparam vin_ac=1

* small-signal gain and the core currents at each control point
foreach control -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alterparam vcontrol=$control
  reset
  ac lin 1 1k 1k
  let control_value = $control
  let mn1 = abs(@m.xdut.xopen.xcore.xmn1.msky130_fd_pr__nfet_01v8[id])
  let mn2 = abs(@m.xdut.xopen.xcore.xmn2.msky130_fd_pr__nfet_01v8[id])
  let mp1 = abs(@m.xdut.xopen.xcore.xmp1.msky130_fd_pr__pfet_01v8[id])
  let mp2 = abs(@m.xdut.xopen.xcore.xmp2.msky130_fd_pr__pfet_01v8[id])
  write gainlaw_ac.raw v(vin) v(vout) control_value mn1 mn2 mp1 mp2
end

* dc half-gains with 0.25 and 0.5 V at the larger of input and output, at -0.5 and +0.5 V
foreach control -0.5 0.5
  alterparam vcontrol=$control
  foreach offset 0.25 0.5 -0.25 -0.5
    let input_offset = $offset
    if $control > 0
      let input_offset = $offset/10
    end
    set input_offset = "$&input_offset"
    alterparam vin_offset=$input_offset
    reset
    op
    write gainlaw_dc.raw v(vin) v(vout)
  end
end
alterparam vin_offset=0

* the sweep 5 K either side for the slope's temperature coefficient
reset
op
let nominal = v(temperature)
set nominal = "$&nominal"
foreach side -5 5
  let shifted = $nominal + $side
  set temperature_now = "$&shifted"
  foreach control -0.75 -0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6 0.75
    alterparam vcontrol=$control
    reset
    option temp=$temperature_now
    ac lin 1 1k 1k
    let control_value = $control
    write gainlaw_tc.raw v(vin) v(vout) control_value
  end
end
.endc
.end
