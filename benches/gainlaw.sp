caplog gain law, small-signal gain at 1 kHz over the control range
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout sjout sjinn sjinp sjoutn sjoutp caplog_open

* each core drain through its own 0 V source, to read the halves
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0
btemperature temperature 0 v=temper

* the operating point of each ac run stays in the plot before it
.option keepopinfo

.control
set num_threads=1
set appendwrite
save v(vin) v(vout) v(temperature) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
alterparam vin_ac=1

* small-signal gain and the core currents at each control point
foreach control -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alterparam vcontrol=$control
  reset
  ac lin 1 1k 1k
  setplot previous
  let mn1 = i(vsense_inn)
  let mn2 = i(vsense_outn)
  let mp1 = i(vsense_inp)
  let mp2 = i(vsense_outp)
  set mn1 = "$&mn1"
  set mn2 = "$&mn2"
  set mp1 = "$&mp1"
  set mp2 = "$&mp2"
  setplot next
  let control_value = $control
  let mn1 = abs($mn1)
  let mn2 = abs($mn2)
  let mp1 = abs($mp1)
  let mp2 = abs($mp2)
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

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
