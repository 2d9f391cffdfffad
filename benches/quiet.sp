caplog bias lines at rest, ringing of the tap and bias gates after a control step
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(xdut.xopen.gnb) v(xdut.xopen.gpb) v(xdut.xopen.gn2) v(xdut.xopen.gp1)

* -20 dB end of the control range, stepped to -0.5 V at 60 us
alterparam vcontrol=-0.75
alterparam control_step=0.25
alterparam step_time=60u
reset
tran 20n 150u 0 20n

* peak-to-peak over the last 30 us at each setting
let ringing = 0
foreach node gnb gpb gn2 gp1
  meas tran low_$node pp v(xdut.xopen.{$node}) from=30u to=60u
  meas tran high_$node pp v(xdut.xopen.{$node}) from=120u to=150u
  if low_$node > ringing
    let ringing = low_$node
  end
  if high_$node > ringing
    let ringing = high_$node
  end
end
let ringing_mv = 1000*ringing
echo "ringing_mv = $&ringing_mv"

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
