current ratio of core-type pairs for a fixed 0.1 V gate step, against current, geometry and temperature
.lib sky130A/libs.tech/combined/sky130.lib.spice tt

.param junctions = 0.29
.subckt npair dlow dhigh glow ghigh s w=400 l=0.5 nf=20
xlow dlow glow s s sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*junctions} as={int((nf+2)/2)*w/nf*junctions}
+ pd={2*int((nf+1)/2)*(w/nf+junctions)} ps={2*int((nf+2)/2)*(w/nf+junctions)}
+ nrd={junctions/w} nrs={junctions/w} sa=0 sb=0 sd=0
xhigh dhigh ghigh s s sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*junctions} as={int((nf+2)/2)*w/nf*junctions}
+ pd={2*int((nf+1)/2)*(w/nf+junctions)} ps={2*int((nf+2)/2)*(w/nf+junctions)}
+ nrd={junctions/w} nrs={junctions/w} sa=0 sb=0 sd=0
.ends
.subckt ppair dlow dhigh glow ghigh s w=800 l=0.5 nf=40
xlow dlow glow s s sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*junctions} as={int((nf+2)/2)*w/nf*junctions}
+ pd={2*int((nf+1)/2)*(w/nf+junctions)} ps={2*int((nf+2)/2)*(w/nf+junctions)}
+ nrd={junctions/w} nrs={junctions/w} sa=0 sb=0 sd=0
xhigh dhigh ghigh s s sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*junctions} as={int((nf+2)/2)*w/nf*junctions}
+ pd={2*int((nf+1)/2)*(w/nf+junctions)} ps={2*int((nf+2)/2)*(w/nf+junctions)}
+ nrd={junctions/w} nrs={junctions/w} sa=0 sb=0 sd=0
.ends

* gate drive, the high device 0.1 V further on
vgs_n gn_low 0 0.4
vstep_n gn_high gn_low 0.1
vdd vs_p 0 1.8
vsg_p vs_p gp_low 0.4
vstep_p gp_low gp_high 0.1

* drains at the core's own drain-source voltages, 0.2 V for the nfet and 0.5 V for the pfet
vdrain_n dn 0 0.2
vdrain_p dp 0 1.3

* name: width, length, fingers (finger width in um follows as w/nf)
.subckt nbranch glow ghigh d s w=400 l=0.5 nf=20
vlow d dlow 0
vhigh d dhigh 0
xpair dlow dhigh glow ghigh s npair w={w} l={l} nf={nf}
.ends
.subckt pbranch glow ghigh d s w=800 l=0.5 nf=40
vlow dlow d 0
vhigh dhigh d 0
xpair dlow dhigh glow ghigh s ppair w={w} l={l} nf={nf}
.ends

xn400 gn_low gn_high dn 0 nbranch w=400 l=0.5 nf=20
xn1000 gn_low gn_high dn 0 nbranch w=1000 l=0.5 nf=50
xn400l025 gn_low gn_high dn 0 nbranch w=400 l=0.25 nf=20
xn400l2 gn_low gn_high dn 0 nbranch w=400 l=2 nf=20
xn400f5 gn_low gn_high dn 0 nbranch w=400 l=0.5 nf=80

xp800 gp_low gp_high dp vs_p pbranch w=800 l=0.5 nf=40
xp200 gp_low gp_high dp vs_p pbranch w=200 l=0.5 nf=10
xp1000 gp_low gp_high dp vs_p pbranch w=1000 l=0.5 nf=50
xp800f4 gp_low gp_high dp vs_p pbranch w=800 l=0.5 nf=200
xp800f05 gp_low gp_high dp vs_p pbranch w=800 l=0.5 nf=1600
xp800l025 gp_low gp_high dp vs_p pbranch w=800 l=0.25 nf=40
xp800l2 gp_low gp_high dp vs_p pbranch w=800 l=2 nf=40
xp800l4 gp_low gp_high dp vs_p pbranch w=800 l=4 nf=40
xp800l8 gp_low gp_high dp vs_p pbranch w=800 l=8 nf=40
xp200l8 gp_low gp_high dp vs_p pbranch w=200 l=8 nf=10
xp800l16 gp_low gp_high dp vs_p pbranch w=800 l=16 nf=40

.control
set num_threads=1
set nfets = ( n400 n1000 n400l025 n400l2 n400f5 )
set pfets = ( p800 p200 p1000 p800f4 p800f05 p800l025 p800l2 p800l4 p800l8 p200l8 p800l16 )
set points = ( 3n 10n 30n 100n 300n 1u 3u 6u )
echo "pair | T (C) | dB at 3n 10n 30n 100n 300n 1u 3u 6u | 100n minus 3u | gate V at 250n"
foreach temperature -40 27 85
  option temp=$temperature

  dc vgs_n -0.2 1.2 0.5m
  foreach pair $nfets
    let low = abs(i(v.x{$pair}.vlow))
    let ratio = db(abs(i(v.x{$pair}.vhigh))/low)
    set row = ""
    foreach point $points
      unlet found
      meas dc found find ratio when low=$point
      set row = "$row $&found"
    end
    unlet found_100n
    unlet found_3u
    meas dc found_100n find ratio when low=100n
    meas dc found_3u find ratio when low=3u
    let spread = found_100n - found_3u
    unlet gate
    let drive = v(gn_low)
    meas dc gate find drive when low=250n
    echo "$pair | $temperature |$row | $&spread | $&gate"
  end

  dc vsg_p -0.1 1.6 0.5m
  foreach pair $pfets
    let low = abs(i(v.x{$pair}.vlow))
    let ratio = db(abs(i(v.x{$pair}.vhigh))/low)
    set row = ""
    foreach point $points
      unlet found
      meas dc found find ratio when low=$point
      set row = "$row $&found"
    end
    unlet found_100n
    unlet found_3u
    meas dc found_100n find ratio when low=100n
    meas dc found_3u find ratio when low=3u
    let spread = found_100n - found_3u
    unlet gate
    let drive = v(vs_p) - v(gp_low)
    meas dc gate find drive when low=250n
    echo "$pair | $temperature |$row | $&spread | $&gate"
  end
end
.endc
.end
