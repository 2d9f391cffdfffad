caplog halves, N and P half-gains from the idle core currents at the controls that give -20 and +20 dB
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout sjout sjinn sjinp sjoutn sjoutp caplog_open

* each core drain through its own 0 V source
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0


* the operating point of each ac run stays in the plot before it
.option keepopinfo

.control
set num_threads=1
save v(vin) v(vout) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
alterparam vin_ac=1

* small-signal gain either side of both ends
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
alterparam vcontrol=0.35
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
set gain_plus_near = "$&gain"
alterparam vcontrol=0.7
reset
ac lin 1 1k 1k
let gain = db(mag(v(vout)/v(vin)))
set gain_plus_far = "$&gain"

* control for -20 and +20 dB by interpolation in dB
let control_minus = -0.7 + 0.35*(-20 - ($gain_minus_far))/(($gain_minus_near) - ($gain_minus_far))
let control_plus = 0.35 + 0.35*(20 - ($gain_plus_near))/(($gain_plus_far) - ($gain_plus_near))
set controls = ( "$&control_minus" "$&control_plus" )

* gain and core currents at each end, the currents from the operating point before the ac run
set index = 1
foreach name minus20 plus20
  set control = $controls[$index]
  let next = $index + 1
  set index = "$&next"
  alterparam vcontrol=$control
  reset
  ac lin 1 1k 1k
  let gain = db(mag(v(vout)/v(vin)))
  echo "control_{$name}_v = $control"
  echo "gain_{$name}_db = $&gain"
  setplot previous
  let current_inn = 1e9*i(vsense_inn)
  let current_outn = 1e9*i(vsense_outn)
  let current_inp = -1e9*i(vsense_inp)
  let current_outp = -1e9*i(vsense_outp)
  echo "current_inn_{$name}_na = $&current_inn"
  echo "current_outn_{$name}_na = $&current_outn"
  echo "current_inp_{$name}_na = $&current_inp"
  echo "current_outp_{$name}_na = $&current_outp"
  setplot next
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
