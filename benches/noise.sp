caplog output noise at 0 dB gain, with the blocks of its budget
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
.param standby_n=250n standby_p=250n
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout sjout sjinn sjinp sjoutn sjoutp caplog_open
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0
btemperature temperature 0 v=temper

* output amplifier alone as a follower, R_OUT carrying no current
vamp_in amp_in 0 dc {vdd/2} ac 1
iamp_bias vdd amp_bias 1u
xamp amp_sj amp_sj amp_in amp_out amp_bias vdd vss tia
ramp_load amp_out amp_in 10k
camp_load amp_out 0 50p

* one core nfet and one core pfet at the standby current, drain current read by a ccvs;
* the other three devices of each copy have every terminal on one rail
* each gate is held by a noiseless source at the voltage of a diode-connected twin
.param gate_n=0.4 gate_p=1.1
in_reference 0 n_reference {standby_n}
xn_reference n_reference vdd vss vdd vss vdd n_reference vss vdd vdd vdd vss gain_core
vn_gate n_gate 0 {gate_n}
vn_drain n_drain 0 {vdd/2}
hn_sense n_sense 0 vn_drain 1
xn_device n_drain vdd vss vdd vss vdd n_gate vss vdd vdd vdd vss gain_core
ip_reference p_reference 0 {standby_p}
xp_reference vss p_reference vss vdd vss vdd vss vss p_reference vdd vdd vss gain_core
vp_gate p_gate 0 {gate_p}
vp_drain p_drain 0 {vdd/2}
hp_sense p_sense 0 vp_drain 1
xp_device vss p_drain vss vdd vss vdd vss vss p_gate vdd vdd vss gain_core

.control
set num_threads=1

* operating point of the core and the value of R_IN
alterparam vin_ac=1
alterparam vin_offset=0.1
reset
op
let rin_current = (v(vin_sys) - v(vin))/1k
let rin_value = (v(vin) - v(sjin))/rin_current
set rin_value = "$&rin_value"
alterparam vin_offset=0
reset
op
let in1 = abs(i(vsense_inn))
let ip1 = abs(i(vsense_inp))
let in2 = abs(i(vsense_outn))
let ip2 = abs(i(vsense_outp))
echo "rin_ohm = $rin_value"
echo "core_mn1_a = $&in1"
echo "core_mp1_a = $&ip1"
echo "core_mn2_a = $&in2"
echo "core_mp2_a = $&ip2"
let temperature_now = v(temperature)
echo "temperature_c = $&temperature_now"
set standby_n = "$&in1"
set standby_p = "$&ip1"
alterparam standby_n=$standby_n
alterparam standby_p=$standby_p
reset
op
let gate_n = v(n_reference)
let gate_p = v(p_reference)
set gate_n = "$&gate_n"
set gate_p = "$&gate_p"
alterparam gate_n=$gate_n
alterparam gate_p=$gate_p
reset
op
let device_n = abs(i(vn_drain))
let device_p = abs(i(vp_drain))
echo "device_mn_a = $&device_n"
echo "device_mp_a = $&device_p"

ac lin 1 1k 1k
let gain = mag(v(vout)/v(vin))
echo "gain_1k = $&gain"

* the default sparse solver, since KLU breaks .noise
* each noise analysis leaves its spectra in the plot before the integrated one
noise v(vout) vin_source dec 20 1 100k 1
setplot previous
write noise_vca.raw
noise v(amp_out) vamp_in dec 20 1 100k 1
setplot previous
write noise_amplifier.raw
noise v(n_sense) vamp_in dec 20 1 100k 1
setplot previous
write noise_nfet.raw
noise v(p_sense) vamp_in dec 20 1 100k 1
setplot previous
write noise_pfet.raw

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
