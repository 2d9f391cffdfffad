caplog input loop, return ratio of OA1 through the gain core
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sensein sjout sjout sjin sjin sjout sjout caplog_open
.param inject_v=1 inject_i=0
vinject sensein sjin dc 0 ac {inject_v}
iinject 0 sensein dc 0 ac {inject_i}

.control
set num_threads=1
set appendwrite
save v(sjin) v(sensein) v(vout) v(vin) i(vinject)

* control ends, -20, 0 and +20 dB; idle and at both signal peaks
foreach control -0.75 -0.5 0 0.5 0.75
  alterparam vcontrol=$control
  alterparam vin_offset=0
  reset
  op
  let idle = v(vout)
  set idle = "$&idle"
  alterparam vin_offset=0.01
  reset
  op
  let gain = abs(v(vout) - $idle)/0.01
  set peak = 0.6
  if gain > 1
    let limited = 0.6/gain
    set peak = "$&limited"
  end
  foreach side 0 1 -1
    let offset = $peak*$side
    set offset = "$&offset"
    alterparam vin_offset=$offset
    alterparam inject_v=1
    alterparam inject_i=0
    reset
    ac dec 20 10 100meg
    write loop_vtoi.raw v(sjin) v(sensein) i(vinject)
    alterparam inject_v=0
    alterparam inject_i=1
    reset
    ac dec 20 10 100meg
    write loop_vtoi.raw v(sjin) v(sensein) i(vinject)
    echo "case control $control side $side offset $offset"
  end
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
