.param vin_offset=0 vin_peak=0 vin_ac=0 vin_frequency=1k
.param vcontrol=0 vreference=0 control_step=0 step_time=1
.param trim3=1 trim2=0 trim1=0 trim0=0

* inputs through their source impedance
vmid_source vmid_sys 0 {vdd/2}
rmid_source vmid_sys vmid 1k
vin_source vin_sys 0 dc {vdd/2+vin_offset} ac {vin_ac} sin({vdd/2+vin_offset} {vin_peak} {vin_frequency})
rin_source vin_sys vin 1k
vc_source vc_sys 0 dc {vdd/2+vreference+vcontrol} pwl(0 {vdd/2+vreference+vcontrol} {step_time} {vdd/2+vreference+vcontrol} {step_time+1u} {vdd/2+vreference+vcontrol+control_step})
rc_source vc_sys vc 1k
vcref_source vcref_sys 0 {vdd/2+vreference}
rcref_source vcref_sys vcref 1k

* trim pins, mid-code unless a bench changes them
vtrim3_source trim3_sys 0 {vdd*trim3}
rtrim3_source trim3_sys trim3 1k
vtrim2_source trim2_sys 0 {vdd*trim2}
rtrim2_source trim2_sys trim2 1k
vtrim1_source trim1_sys 0 {vdd*trim1}
rtrim1_source trim1_sys trim1 1k
vtrim0_source trim0_sys 0 {vdd*trim0}
rtrim0_source trim0_sys trim0 1k

* output load
rload vout vmid_sys 10k
cload vout 0 50p
