caplog distortion, 1 kHz at 0 dB gain and 0.5 Vpp out, mid-code trim
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vin) v(vout)
alterparam vin_peak=0.25
reset
tran 1u 6m 0 1u
write thd.raw v(vin) v(vout)
.endc
.end
