caplog function, 1 kHz tone at three control settings
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vin) v(vout)
alterparam vin_peak=0.025

alterparam vcontrol=-0.5
reset
tran 2u 6m 0 2u
write function_low.raw v(vin) v(vout)

alterparam vcontrol=0
reset
tran 2u 6m 0 2u
write function_mid.raw v(vin) v(vout)

alterparam vcontrol=0.5
reset
tran 2u 6m 0 2u
write function_high.raw v(vin) v(vout)

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
