slope factor of the core devices against current and temperature
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/junctions.spice
.include build/xschem/gain_core.spice

* one device of each pair conducts at a time: the nfet with the pfets off, then the pfet
vsupply vdd 0 1.8
vdrain sjin 0 0.9
vother sjout 0 0.9
vgate_n gn1 0 0.4
vgate_n2 gn2 0 0
vsource_n en 0 0
vgate_p gp1 0 1.4
vgate_p2 gp2 0 1.8
vsource_p ep 0 1.8
xcore sjin sjin sjout sjout en ep gn1 gn2 gp1 gp2 vdd 0 gain_core

.control
set num_threads=1
echo "temperature | nfet n at 25 nA, 250 nA, 2.5 uA | nfet vgs at 250 nA | pfet n at 25 nA, 250 nA, 2.5 uA | pfet vsg at 250 nA | n_p/n_n at 250 nA"
foreach temperature -40 27 85
  option temp=$temperature
  let thermal = 1.380649e-23*($temperature + 273.15)/1.602177e-19

  alter vgate_p dc=1.8
  dc vgate_n 0.1 0.9 0.002
  let current = -i(vdrain)
  let slope = 1/(thermal*deriv(ln(abs(current))) + 1e-9)
  meas dc nfet_25n find slope when current=25n
  meas dc nfet_250n find slope when current=250n
  meas dc nfet_2u5 find slope when current=2.5u
  meas dc nfet_vgs_250n find v(gn1) when current=250n
  set nfet = "$&nfet_25n $&nfet_250n $&nfet_2u5"
  set nfet_vgs = "$&nfet_vgs_250n"
  set nfet_middle = "$&nfet_250n"

  alter vgate_n dc=0
  dc vgate_p 1.4 0.5 -0.002
  let current = i(vdrain)
  let slope = -1/(thermal*deriv(ln(abs(current))) - 1e-9)
  meas dc pfet_25n find slope when current=25n
  meas dc pfet_250n find slope when current=250n
  meas dc pfet_2u5 find slope when current=2.5u
  meas dc pfet_vgp_250n find v(gp1) when current=250n
  let vsg = 1.8 - pfet_vgp_250n
  let ratio = pfet_250n/$nfet_middle
  echo "$temperature C | $nfet | $nfet_vgs | $&pfet_25n $&pfet_250n $&pfet_2u5 | $&vsg | $&ratio"
end
.endc
.end
