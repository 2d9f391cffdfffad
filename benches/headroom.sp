caplog headroom, output swing at 1 % THD at 0 dB gain
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
set appendwrite
save v(vin) v(vout) v(xdut.xopen.ep) v(vdd)
foreach swing 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7
  let peak = $swing/2
  alterparam vin_peak=$&peak
  reset
  tran 1u 5m 0 1u
  write headroom.raw v(vin) v(vout) v(xdut.xopen.ep) v(vdd)
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
