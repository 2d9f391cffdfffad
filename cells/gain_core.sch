v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=SJINN}
C {iopin.sym} -400 -540 0 0 {name=p11 lab=SJINP}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=SJOUTN}
C {iopin.sym} -400 -500 0 0 {name=p12 lab=SJOUTP}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=EP}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=GN1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=GN2}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=GP1}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=GP2}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p10 lab=VSS}
T {input side} -20 -400 0 0 0.3 0.3 {}
T {output side} 280 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MP1A L=0.5 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two 800/0.5 units per device double I_S at the density of one unit} 40 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l101 lab=EP}
C {lab_pin.sym} -20 -250 0 0 {name=l102 lab=GP1}
C {lab_pin.sym} 20 -250 0 1 {name=l103 lab=EP}
C {lab_pin.sym} 20 -220 0 1 {name=l104 lab=SJINP}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP1B L=0.5 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP1A} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l105 lab=EP}
C {lab_pin.sym} -20 150 0 0 {name=l106 lab=GP1}
C {lab_pin.sym} 20 150 0 1 {name=l107 lab=EP}
C {lab_pin.sym} 20 180 0 1 {name=l108 lab=SJINP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MP2A L=0.5 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP1A} 340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -280 0 1 {name=l109 lab=EP}
C {lab_pin.sym} 280 -250 0 0 {name=l110 lab=GP2}
C {lab_pin.sym} 320 -250 0 1 {name=l111 lab=EP}
C {lab_pin.sym} 320 -220 0 1 {name=l112 lab=SJOUTP}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP2B L=0.5 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP1A} 340 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 1 {name=l113 lab=EP}
C {lab_pin.sym} 280 150 0 0 {name=l114 lab=GP2}
C {lab_pin.sym} 320 150 0 1 {name=l115 lab=EP}
C {lab_pin.sym} 320 180 0 1 {name=l116 lab=SJOUTP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MN1A L=0.5 W=400 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two 400/0.5 units per device double I_S at the density of one unit} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l117 lab=SJINN}
C {lab_pin.sym} -20 -50 0 0 {name=l118 lab=GN1}
C {lab_pin.sym} 20 -50 0 1 {name=l119 lab=EN}
C {lab_pin.sym} 20 -20 0 1 {name=l120 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MN1B L=0.5 W=400 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MN1A} 40 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 320 0 1 {name=l121 lab=SJINN}
C {lab_pin.sym} -20 350 0 0 {name=l122 lab=GN1}
C {lab_pin.sym} 20 350 0 1 {name=l123 lab=EN}
C {lab_pin.sym} 20 380 0 1 {name=l124 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MN2A L=0.5 W=400 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MN1A} 340 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -80 0 1 {name=l125 lab=SJOUTN}
C {lab_pin.sym} 280 -50 0 0 {name=l126 lab=GN2}
C {lab_pin.sym} 320 -50 0 1 {name=l127 lab=EN}
C {lab_pin.sym} 320 -20 0 1 {name=l128 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MN2B L=0.5 W=400 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MN1A} 340 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 320 0 1 {name=l129 lab=SJOUTN}
C {lab_pin.sym} 280 350 0 0 {name=l130 lab=GN2}
C {lab_pin.sym} 320 350 0 1 {name=l131 lab=EN}
C {lab_pin.sym} 320 380 0 1 {name=l132 lab=EN}
