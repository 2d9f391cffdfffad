caplog bias generator loops: N replica, P replica and the V_BIAS element
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
.param nv=0 ni=0 pv=0 pi=0 ev=0 ei=0
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

* each source sits across the loop's injection resistor, which it shorts at dc
vinject_n xdut.xopen.xbias.gnrep xdut.xopen.gnb dc 0 ac {nv}
iinject_n 0 xdut.xopen.xbias.gnrep dc 0 ac {ni}
vinject_p xdut.xopen.xbias.gprep xdut.xopen.gpb dc 0 ac {pv}
iinject_p 0 xdut.xopen.xbias.gprep dc 0 ac {pi}
vinject_e xdut.xopen.xbias.vbgate xdut.xopen.xbias.vbdrv dc 0 ac {ev}
iinject_e 0 xdut.xopen.xbias.vbgate dc 0 ac {ei}

.control
set num_threads=1
set appendwrite
save v(xdut.xopen.gnb) v(xdut.xopen.xbias.gnrep) i(vinject_n) v(xdut.xopen.gpb) v(xdut.xopen.xbias.gprep) i(vinject_p) v(xdut.xopen.xbias.vbdrv) v(xdut.xopen.xbias.vbgate) i(vinject_e)

* idle and at both input peaks, 0 dB
foreach offset 0 0.6 -0.6
  alterparam vin_offset=$offset
  foreach loop n p e
    alterparam {$loop}v=1
    reset
    ac dec 20 10 100meg
    write loop_bias_{$loop}.raw v(xdut.xopen.gnb) v(xdut.xopen.xbias.gnrep) i(vinject_n) v(xdut.xopen.gpb) v(xdut.xopen.xbias.gprep) i(vinject_p) v(xdut.xopen.xbias.vbdrv) v(xdut.xopen.xbias.vbgate) i(vinject_e)
    alterparam {$loop}v=0
    alterparam {$loop}i=1
    reset
    ac dec 20 10 100meg
    write loop_bias_{$loop}.raw v(xdut.xopen.gnb) v(xdut.xopen.xbias.gnrep) i(vinject_n) v(xdut.xopen.gpb) v(xdut.xopen.xbias.gprep) i(vinject_p) v(xdut.xopen.xbias.vbdrv) v(xdut.xopen.xbias.vbgate) i(vinject_e)
    alterparam {$loop}i=0
  end
end

* the p replica loop also carries the control port's replica gates on GPB,
* so it is broken again over the control range
alterparam vin_offset=0
foreach control -0.75 -0.5 0.5 0.75
  alterparam vcontrol=$control
  alterparam pv=1
  reset
  ac dec 20 10 100meg
  write loop_bias_p.raw v(xdut.xopen.gpb) v(xdut.xopen.xbias.gprep) i(vinject_p)
  alterparam pv=0
  alterparam pi=1
  reset
  ac dec 20 10 100meg
  write loop_bias_p.raw v(xdut.xopen.gpb) v(xdut.xopen.xbias.gprep) i(vinject_p)
  alterparam pi=0
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
