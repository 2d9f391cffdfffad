caplog output loop, return ratio of OA2 with its load
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout senseout sjin sjin sjout sjout caplog_open
.param inject_v=1 inject_i=0
vinject senseout sjout dc 0 ac {inject_v}
iinject 0 senseout dc 0 ac {inject_i}

.control
set num_threads=1
set appendwrite
save v(sjout) v(senseout) v(vout) i(vinject)

* 0 and +20 dB, idle and with the output at both 0.6 V peaks; the input
* offset for a peak comes from the dc gain at that control setting, since
* the gain at +0.5 V moves with the corner
foreach control 0 0.5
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
  let peak = 0.6/gain
  set peak = "$&peak"
  foreach side 0 1 -1
    let offset = $peak*$side
    set offset = "$&offset"
    alterparam vin_offset=$offset
    alterparam inject_v=1
    alterparam inject_i=0
    reset
    ac dec 20 10 100meg
    write loop_tia.raw v(sjout) v(senseout) i(vinject)
    alterparam inject_v=0
    alterparam inject_i=1
    reset
    ac dec 20 10 100meg
    write loop_tia.raw v(sjout) v(senseout) i(vinject)
    echo "case control $control side $side offset $offset"
  end
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
