caplog output loop, return ratio of OA2 with its load
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout senseout caplog_open
.param inject_v=1 inject_i=0
vinject senseout sjout dc 0 ac {inject_v}
iinject 0 senseout dc 0 ac {inject_i}

.control
set num_threads=1
set appendwrite
save v(sjout) v(senseout) i(vinject)

* 0 and +20 dB, idle and at both output peaks
foreach control 0 0.5
  foreach side 0 1 -1
    let offset = 0.6*$side
    if $control > 0
      let offset = 0.06*$side
    end
    alterparam vcontrol=$control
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
  end
end
.endc
.end
