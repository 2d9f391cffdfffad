caplog start-up from all-zero with a 100 us and a 10 us supply ramp
.include spice/caplog.spice

* gear, because trapezoidal steps leave the supply and drain currents ringing
* from step to step by several percent, which a 5 % settling band would read
.option method=gear
.param ramp=100u
.param trim3=1 trim2=0 trim1=0 trim0=0

* the system's mid-rail, control and trim levels follow the supply
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
bmid_source vmid_sys 0 v=v(vdd)/2
rmid_source vmid_sys vmid 1k
bin_source vin_sys 0 v=v(vdd)/2
rin_source vin_sys vin 1k
bc_source vc_sys 0 v=v(vdd)/2
rc_source vc_sys vc 1k
bcref_source vcref_sys 0 v=v(vdd)/2
rcref_source vcref_sys vcref 1k
btrim3_source trim3_sys 0 v=v(vdd)*trim3
rtrim3_source trim3_sys trim3 1k
btrim2_source trim2_sys 0 v=v(vdd)*trim2
rtrim2_source trim2_sys trim2 1k
btrim1_source trim1_sys 0 v=v(vdd)*trim1
rtrim1_source trim1_sys trim1 1k
btrim0_source trim0_sys 0 v=v(vdd)*trim0
rtrim0_source trim0_sys trim0 1k
rload vout vmid_sys 10k
cload vout 0 50p

* the core's drains come out through sense sources, so that the post can see the core biased
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout sjout sjinn sjinp sjoutn sjoutp caplog_open
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0

.control
set num_threads=1
save v(vdd) i(vsupply) v(vout) v(xdut.en) v(xdut.ep) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
tran 0.2u 1.1m 0 0.2u uic
write startup_slow.raw v(vdd) i(vsupply) v(vout) v(xdut.en) v(xdut.ep) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)
alterparam ramp=10u
reset
tran 0.2u 1.01m 0 0.2u uic
write startup_fast.raw v(vdd) i(vsupply) v(vout) v(xdut.en) v(xdut.ep) i(vsense_inn) i(vsense_inp) i(vsense_outn) i(vsense_outp)

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
