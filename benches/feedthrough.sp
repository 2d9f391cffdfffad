caplog control feedthrough, 0 to +20 dB step with no input
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vout) v(vc)
alterparam control_step=0.5
alterparam step_time=1m
reset
tran 1u 3m 0 1u
write feedthrough.raw v(vout) v(vc)
.endc
.end
