caplog control port loops: V-to-I, common mode, copier feed, copier balance, replica tail
.include spice/caplog.spice
.include benches/fixture.spice
.include benches/settled.spice
.param vv=0 vi=0 cv=0 ci=0 fv=0 fi=0 bv=0 bi=0 tv=0 ti=0
vsupply vdd 0 {vdd}
vground vss 0 0
xdut vin vout vmid vc vcref trim3 trim2 trim1 trim0 vdd vss caplog

* each source sits across the loop's injection resistor, which it shorts at dc
vinject_v xdut.xopen.xctrl.sumg xdut.xopen.xctrl.sum dc 0 ac {vv}
iinject_v 0 xdut.xopen.xctrl.sumg dc 0 ac {vi}
vinject_c xdut.xopen.xctrl.cmg xdut.xopen.xctrl.cmn dc 0 ac {cv}
iinject_c 0 xdut.xopen.xctrl.cmg dc 0 ac {ci}
vinject_f xdut.xopen.xctrl.b2g xdut.xopen.xctrl.b2 dc 0 ac {fv}
iinject_f 0 xdut.xopen.xctrl.b2g dc 0 ac {fi}
vinject_b xdut.xopen.xctrl.b1g xdut.xopen.xctrl.b1 dc 0 ac {bv}
iinject_b 0 xdut.xopen.xctrl.b1g dc 0 ac {bi}
vinject_t xdut.xopen.xctrl.d0g xdut.xopen.xctrl.d0 dc 0 ac {tv}
iinject_t 0 xdut.xopen.xctrl.d0g dc 0 ac {ti}

.control
set num_threads=1
set appendwrite
save v(xdut.xopen.xctrl.sum) v(xdut.xopen.xctrl.sumg) i(vinject_v) v(xdut.xopen.xctrl.cmn) v(xdut.xopen.xctrl.cmg) i(vinject_c) v(xdut.xopen.xctrl.b2) v(xdut.xopen.xctrl.b2g) i(vinject_f) v(xdut.xopen.xctrl.b1) v(xdut.xopen.xctrl.b1g) i(vinject_b) v(xdut.xopen.xctrl.d0) v(xdut.xopen.xctrl.d0g) i(vinject_t)

* both ends of the control range and idle
foreach control -0.75 0 0.75
  alterparam vcontrol=$control
  foreach loop v c f b t
    alterparam {$loop}v=1
    reset
    ac dec 20 10 100meg
    write loop_ctrl_{$loop}.raw v(xdut.xopen.xctrl.sum) v(xdut.xopen.xctrl.sumg) i(vinject_v) v(xdut.xopen.xctrl.cmn) v(xdut.xopen.xctrl.cmg) i(vinject_c) v(xdut.xopen.xctrl.b2) v(xdut.xopen.xctrl.b2g) i(vinject_f) v(xdut.xopen.xctrl.b1) v(xdut.xopen.xctrl.b1g) i(vinject_b) v(xdut.xopen.xctrl.d0) v(xdut.xopen.xctrl.d0g) i(vinject_t)
    alterparam {$loop}v=0
    alterparam {$loop}i=1
    reset
    ac dec 20 10 100meg
    write loop_ctrl_{$loop}.raw v(xdut.xopen.xctrl.sum) v(xdut.xopen.xctrl.sumg) i(vinject_v) v(xdut.xopen.xctrl.cmn) v(xdut.xopen.xctrl.cmg) i(vinject_c) v(xdut.xopen.xctrl.b2) v(xdut.xopen.xctrl.b2g) i(vinject_f) v(xdut.xopen.xctrl.b1) v(xdut.xopen.xctrl.b1g) i(vinject_b) v(xdut.xopen.xctrl.d0) v(xdut.xopen.xctrl.d0g) i(vinject_t)
    alterparam {$loop}i=0
  end
end

* elapsed time, read by scripts/doc/cost.tcl
rusage totalcputime
.endc
.end
