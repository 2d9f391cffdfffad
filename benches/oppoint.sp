caplog operating points at the control ends, -20, 0 and +20 dB, and at the signal peaks
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss sjin sjin sjout sjout sjinn sjinp sjoutn sjoutp caplog_open
vsense_inn sjin sjinn 0
vsense_inp sjin sjinp 0
vsense_outn sjout sjoutn 0
vsense_outp sjout sjoutp 0

.control
set num_threads=1
foreach case 1 2 3 4 5 6 7
  alterparam vin_offset=0
  if $case eq 1
    alterparam vcontrol=-0.75
  end
  if $case eq 2
    alterparam vcontrol=-0.5
  end
  if $case eq 3
    alterparam vcontrol=0
  end
  if $case eq 4
    alterparam vcontrol=0.5
  end
  if $case eq 5
    alterparam vcontrol=0.75
  end
  if $case eq 6
    alterparam vcontrol=0
    alterparam vin_offset=0.6
  end
  if $case eq 7
    alterparam vcontrol=0
    alterparam vin_offset=-0.6
  end
  reset
  op
  let mn1 = 1e6*abs(i(vsense_inn))
  let mn2 = 1e6*abs(i(vsense_outn))
  let mp1 = 1e6*abs(i(vsense_inp))
  let mp2 = 1e6*abs(i(vsense_outp))
  let en = v(xdut.en)
  let ep = v(xdut.ep)
  let gn1 = v(xdut.gn1)
  let gn2 = v(xdut.gn2)
  let gp1 = v(xdut.gp1)
  let gp2 = v(xdut.gpb)
  let gnb = v(xdut.gnb)
  let icell_vsd = v(vdd) - v(xdut.ep)
  let oa1 = v(xdut.xvtoi.oa1out)
  let rd_drop = v(xdut.en) - v(xdut.xvtoi.oa1out)
  let oa2 = v(vout)
  echo "mn1_ua_$case = $&mn1"
  echo "mn2_ua_$case = $&mn2"
  echo "mp1_ua_$case = $&mp1"
  echo "mp2_ua_$case = $&mp2"
  echo "en_v_$case = $&en"
  echo "ep_v_$case = $&ep"
  echo "gn1_v_$case = $&gn1"
  echo "gn2_v_$case = $&gn2"
  echo "gnb_v_$case = $&gnb"
  echo "gp1_v_$case = $&gp1"
  echo "gp2_v_$case = $&gp2"
  echo "icell_vsd_v_$case = $&icell_vsd"
  echo "oa1_out_v_$case = $&oa1"
  echo "rd_drop_v_$case = $&rd_drop"
  echo "oa2_out_v_$case = $&oa2"
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
