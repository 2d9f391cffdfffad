v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=TRIM3}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=TRIM2}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=IU}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=GNB}
C {opin.sym} -600 -380 0 0 {name=p7 lab=GN1}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p9 lab=VSS}
T {pin inverters} -40 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MI0A L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=T0N}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {pin inverter, l=0.5 against leakage} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MI0B L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=T0N}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
T {pin inverter, l=0.5 against leakage} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MI0C L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 110 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 140 0 0 {name=l10 lab=T0N}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=T0P}
C {lab_pin.sym} 20 140 0 1 {name=l12 lab=VDD}
T {same as mi0a} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MI0D L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=T0P}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=T0N}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VSS}
T {same as mi0b} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MI1A L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=TRIM1}
C {lab_pin.sym} 440 -270 0 1 {name=l19 lab=T1N}
C {lab_pin.sym} 440 -300 0 1 {name=l20 lab=VDD}
T {same as mi0a} 460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=MI1B L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -110 0 1 {name=l21 lab=T1N}
C {lab_pin.sym} 400 -80 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 440 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -80 0 1 {name=l24 lab=VSS}
T {same as mi0b} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 140 0 0 {name=MI1C L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 110 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 400 140 0 0 {name=l26 lab=T1N}
C {lab_pin.sym} 440 170 0 1 {name=l27 lab=T1P}
C {lab_pin.sym} 440 140 0 1 {name=l28 lab=VDD}
T {same as mi0a} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 360 0 0 {name=MI1D L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 330 0 1 {name=l29 lab=T1P}
C {lab_pin.sym} 400 360 0 0 {name=l30 lab=T1N}
C {lab_pin.sym} 440 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 360 0 1 {name=l32 lab=VSS}
T {same as mi0b} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MI2A L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=TRIM2}
C {lab_pin.sym} 860 -270 0 1 {name=l35 lab=T2N}
C {lab_pin.sym} 860 -300 0 1 {name=l36 lab=VDD}
T {same as mi0a} 880 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MI2B L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -110 0 1 {name=l37 lab=T2N}
C {lab_pin.sym} 820 -80 0 0 {name=l38 lab=TRIM2}
C {lab_pin.sym} 860 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 860 -80 0 1 {name=l40 lab=VSS}
T {same as mi0b} 880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 140 0 0 {name=MI2C L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 110 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 140 0 0 {name=l42 lab=T2N}
C {lab_pin.sym} 860 170 0 1 {name=l43 lab=T2P}
C {lab_pin.sym} 860 140 0 1 {name=l44 lab=VDD}
T {same as mi0a} 880 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 0 {name=MI2D L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 330 0 1 {name=l45 lab=T2P}
C {lab_pin.sym} 820 360 0 0 {name=l46 lab=T2N}
C {lab_pin.sym} 860 390 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 860 360 0 1 {name=l48 lab=VSS}
T {same as mi0b} 880 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MI3A L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1240 -300 0 0 {name=l50 lab=TRIM3}
C {lab_pin.sym} 1280 -270 0 1 {name=l51 lab=T3N}
C {lab_pin.sym} 1280 -300 0 1 {name=l52 lab=VDD}
T {same as mi0a} 1300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -80 0 0 {name=MI3B L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -110 0 1 {name=l53 lab=T3N}
C {lab_pin.sym} 1240 -80 0 0 {name=l54 lab=TRIM3}
C {lab_pin.sym} 1280 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 -80 0 1 {name=l56 lab=VSS}
T {same as mi0b} 1300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 140 0 0 {name=MI3C L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 110 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1240 140 0 0 {name=l58 lab=T3N}
C {lab_pin.sym} 1280 170 0 1 {name=l59 lab=T3P}
C {lab_pin.sym} 1280 140 0 1 {name=l60 lab=VDD}
T {same as mi0a} 1300 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 360 0 0 {name=MI3D L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 330 0 1 {name=l61 lab=T3P}
C {lab_pin.sym} 1240 360 0 0 {name=l62 lab=T3N}
C {lab_pin.sym} 1280 390 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 360 0 1 {name=l64 lab=VSS}
T {same as mi0b} 1300 310 0 0 0.2 0.2 {}
T {unit current mirror} 1840 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -300 0 0 {name=MU0 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 -330 0 1 {name=l65 lab=IU}
C {lab_pin.sym} 1860 -300 0 0 {name=l66 lab=IU}
C {lab_pin.sym} 1900 -270 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1900 -300 0 1 {name=l68 lab=VSS}
T {diode of the 0.1 ua unit, l=8 for matching} 1920 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -80 0 0 {name=MU00 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 -110 0 1 {name=l69 lab=N0}
C {lab_pin.sym} 1860 -80 0 0 {name=l70 lab=IU}
C {lab_pin.sym} 1900 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1900 -80 0 1 {name=l72 lab=VSS}
T {same as mu0, one unit} 1920 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 140 0 0 {name=MU10 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 110 0 1 {name=l73 lab=N1}
C {lab_pin.sym} 1860 140 0 0 {name=l74 lab=IU}
C {lab_pin.sym} 1900 170 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1900 140 0 1 {name=l76 lab=VSS}
T {same as mu0, one unit} 1920 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 360 0 0 {name=MU11 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 330 0 1 {name=l77 lab=N1}
C {lab_pin.sym} 1860 360 0 0 {name=l78 lab=IU}
C {lab_pin.sym} 1900 390 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1900 360 0 1 {name=l80 lab=VSS}
T {same as mu0, one unit} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 580 0 0 {name=MU20 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 550 0 1 {name=l81 lab=N2}
C {lab_pin.sym} 1860 580 0 0 {name=l82 lab=IU}
C {lab_pin.sym} 1900 610 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1900 580 0 1 {name=l84 lab=VSS}
T {same as mu0, one unit} 1920 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=MU21 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 770 0 1 {name=l85 lab=N2}
C {lab_pin.sym} 1860 800 0 0 {name=l86 lab=IU}
C {lab_pin.sym} 1900 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1900 800 0 1 {name=l88 lab=VSS}
T {same as mu0, one unit} 1920 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1020 0 0 {name=MU22 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 990 0 1 {name=l89 lab=N2}
C {lab_pin.sym} 1860 1020 0 0 {name=l90 lab=IU}
C {lab_pin.sym} 1900 1050 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1900 1020 0 1 {name=l92 lab=VSS}
T {same as mu0, one unit} 1920 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1240 0 0 {name=MU23 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1210 0 1 {name=l93 lab=N2}
C {lab_pin.sym} 1860 1240 0 0 {name=l94 lab=IU}
C {lab_pin.sym} 1900 1270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1900 1240 0 1 {name=l96 lab=VSS}
T {same as mu0, one unit} 1920 1190 0 0 0.2 0.2 {}
T {switches} 2460 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=MS0N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -330 0 1 {name=l97 lab=N0}
C {lab_pin.sym} 2480 -300 0 0 {name=l98 lab=T0P}
C {lab_pin.sym} 2520 -270 0 1 {name=l99 lab=NS}
C {lab_pin.sym} 2520 -300 0 1 {name=l100 lab=VSS}
T {magnitude switch, l=0.5 against leakage} 2540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -80 0 0 {name=MS0P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -110 0 1 {name=l101 lab=NS}
C {lab_pin.sym} 2480 -80 0 0 {name=l102 lab=T0N}
C {lab_pin.sym} 2520 -50 0 1 {name=l103 lab=N0}
C {lab_pin.sym} 2520 -80 0 1 {name=l104 lab=VDD}
T {magnitude switch, l=0.5 against leakage} 2540 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 140 0 0 {name=MS1N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 110 0 1 {name=l105 lab=N1}
C {lab_pin.sym} 2480 140 0 0 {name=l106 lab=T1P}
C {lab_pin.sym} 2520 170 0 1 {name=l107 lab=NS}
C {lab_pin.sym} 2520 140 0 1 {name=l108 lab=VSS}
T {same as ms0n} 2540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 360 0 0 {name=MS1P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 330 0 1 {name=l109 lab=NS}
C {lab_pin.sym} 2480 360 0 0 {name=l110 lab=T1N}
C {lab_pin.sym} 2520 390 0 1 {name=l111 lab=N1}
C {lab_pin.sym} 2520 360 0 1 {name=l112 lab=VDD}
T {same as ms0p} 2540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -300 0 0 {name=MS2N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -330 0 1 {name=l113 lab=N2}
C {lab_pin.sym} 2900 -300 0 0 {name=l114 lab=T2P}
C {lab_pin.sym} 2940 -270 0 1 {name=l115 lab=NS}
C {lab_pin.sym} 2940 -300 0 1 {name=l116 lab=VSS}
T {same as ms0n} 2960 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -80 0 0 {name=MS2P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -110 0 1 {name=l117 lab=NS}
C {lab_pin.sym} 2900 -80 0 0 {name=l118 lab=T2N}
C {lab_pin.sym} 2940 -50 0 1 {name=l119 lab=N2}
C {lab_pin.sym} 2940 -80 0 1 {name=l120 lab=VDD}
T {same as ms0p} 2960 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 140 0 0 {name=MS3N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 110 0 1 {name=l121 lab=NS}
C {lab_pin.sym} 2900 140 0 0 {name=l122 lab=T3N}
C {lab_pin.sym} 2940 170 0 1 {name=l123 lab=GN1}
C {lab_pin.sym} 2940 140 0 1 {name=l124 lab=VSS}
T {sink to gn1 when trim3 is low} 2960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 360 0 0 {name=MS3P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 330 0 1 {name=l125 lab=GN1}
C {lab_pin.sym} 2900 360 0 0 {name=l126 lab=T3P}
C {lab_pin.sym} 2940 390 0 1 {name=l127 lab=NS}
C {lab_pin.sym} 2940 360 0 1 {name=l128 lab=VDD}
T {same as ms3n} 2960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -300 0 0 {name=MS4N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3360 -330 0 1 {name=l129 lab=NS}
C {lab_pin.sym} 3320 -300 0 0 {name=l130 lab=T3P}
C {lab_pin.sym} 3360 -270 0 1 {name=l131 lab=DP}
C {lab_pin.sym} 3360 -300 0 1 {name=l132 lab=VSS}
T {to the source mirror when trim3 is high} 3380 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -80 0 0 {name=MS4P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3360 -110 0 1 {name=l133 lab=DP}
C {lab_pin.sym} 3320 -80 0 0 {name=l134 lab=T3N}
C {lab_pin.sym} 3360 -50 0 1 {name=l135 lab=NS}
C {lab_pin.sym} 3360 -80 0 1 {name=l136 lab=VDD}
T {same as ms4n} 3380 -130 0 0 0.2 0.2 {}
T {source mirror and trim resistor} 3920 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -300 0 0 {name=MP0 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -330 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3940 -300 0 0 {name=l138 lab=DP}
C {lab_pin.sym} 3980 -270 0 1 {name=l139 lab=DP}
C {lab_pin.sym} 3980 -300 0 1 {name=l140 lab=VDD}
T {turns the unit sum around, l=4 for matching} 4000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -80 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -110 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 3940 -80 0 0 {name=l142 lab=DP}
C {lab_pin.sym} 3980 -50 0 1 {name=l143 lab=GN1}
C {lab_pin.sym} 3980 -80 0 1 {name=l144 lab=VDD}
T {same as mp0} 4000 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3960 140 0 0 {name=RS W=1.41 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3960 110 0 1 {name=l145 lab=GN1}
C {lab_pin.sym} 3960 170 0 1 {name=l146 lab=GNB}
C {lab_pin.sym} 3940 140 0 0 {name=l147 lab=VSS}
T {r_sym, 4 kohm: 0.4 mv per unit} 4000 90 0 0 0.2 0.2 {}
T {estimated wire loads} 4540 -450 0 0 0.3 0.3 {}
C {capa.sym} 4580 -300 0 0 {name=CW1 value=10f}
C {lab_pin.sym} 4580 -330 0 1 {name=l148 lab=GN1}
C {lab_pin.sym} 4580 -270 0 1 {name=l149 lab=VSS}
C {capa.sym} 4580 -80 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 4580 -110 0 1 {name=l150 lab=NS}
C {lab_pin.sym} 4580 -50 0 1 {name=l151 lab=VSS}
C {capa.sym} 4580 140 0 0 {name=CW3 value=5f}
C {lab_pin.sym} 4580 110 0 1 {name=l152 lab=DP}
C {lab_pin.sym} 4580 170 0 1 {name=l153 lab=VSS}
C {capa.sym} 4580 360 0 0 {name=CW4 value=3f}
C {lab_pin.sym} 4580 330 0 1 {name=l154 lab=N0}
C {lab_pin.sym} 4580 390 0 1 {name=l155 lab=VSS}
C {capa.sym} 4580 580 0 0 {name=CW5 value=3f}
C {lab_pin.sym} 4580 550 0 1 {name=l156 lab=N1}
C {lab_pin.sym} 4580 610 0 1 {name=l157 lab=VSS}
C {capa.sym} 4580 800 0 0 {name=CW6 value=3f}
C {lab_pin.sym} 4580 770 0 1 {name=l158 lab=N2}
C {lab_pin.sym} 4580 830 0 1 {name=l159 lab=VSS}
