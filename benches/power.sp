caplog idle supply power, from a transient
.include spice/caplog.spice
.include benches/fixture.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 1u 200u 0 1u
meas tran supply_current avg i(vsupply) from=100u to=200u
let idle_uw = -1e6*supply_current*v(vdd)[0]
let idle_ua = -1e6*supply_current
echo "idle_uw = $&idle_uw"
echo "idle_ua = $&idle_ua"

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
