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
T {well junctions, the kit's diodes without series resistance} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 600 -250 0 0 {name=D1 model=caplog_junction_pd2nw area=3800 perim=255 spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"}
T {n-well of MP1, MP2 to substrate} 620 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -280 0 1 {name=l17 lab=EP}
C {lab_pin.sym} 600 -220 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 -50 0 0 {name=D2 model=caplog_junction_pw2dn area=2000 perim=185 spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"}
T {p-well of MN1, MN2 to deep n-well} 620 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -20 0 1 {name=l20 lab=EN}
C {sky130_fd_pr/diode.sym} 600 100 0 0 {name=D3 model=caplog_junction_ps2dn area=2800 perim=212 spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"}
T {deep n-well, tied to VDD, to substrate} 620 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=VSS}
T {estimated wire loads} 900 -400 0 0 0.3 0.3 {}
C {capa.sym} 900 -250 0 0 {name=CW1 value=15f}
C {lab_pin.sym} 900 -280 0 1 {name=l23 lab=SJINN}
C {lab_pin.sym} 900 -220 0 1 {name=l24 lab=VSS}
C {capa.sym} 1000 -250 0 0 {name=CW2 value=15f}
C {lab_pin.sym} 1000 -280 0 1 {name=l25 lab=SJOUTN}
C {lab_pin.sym} 1000 -220 0 1 {name=l26 lab=VSS}
C {capa.sym} 1100 -250 0 0 {name=CW3 value=25f}
C {lab_pin.sym} 1100 -280 0 1 {name=l27 lab=EN}
C {lab_pin.sym} 1100 -220 0 1 {name=l28 lab=VSS}
C {capa.sym} 1200 -250 0 0 {name=CW4 value=25f}
C {lab_pin.sym} 1200 -280 0 1 {name=l29 lab=EP}
C {lab_pin.sym} 1200 -220 0 1 {name=l30 lab=VSS}
C {capa.sym} 900 -50 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 900 -80 0 1 {name=l31 lab=GN1}
C {lab_pin.sym} 900 -20 0 1 {name=l32 lab=VSS}
C {capa.sym} 1000 -50 0 0 {name=CW6 value=10f}
C {lab_pin.sym} 1000 -80 0 1 {name=l33 lab=GN2}
C {lab_pin.sym} 1000 -20 0 1 {name=l34 lab=VSS}
C {capa.sym} 1100 -50 0 0 {name=CW7 value=10f}
C {lab_pin.sym} 1100 -80 0 1 {name=l35 lab=GP1}
C {lab_pin.sym} 1100 -20 0 1 {name=l36 lab=VSS}
C {capa.sym} 1200 -50 0 0 {name=CW8 value=10f}
C {lab_pin.sym} 1200 -80 0 1 {name=l37 lab=GP2}
C {lab_pin.sym} 1200 -20 0 1 {name=l38 lab=VSS}
C {capa.sym} 1300 -250 0 0 {name=CW9 value=15f}
C {lab_pin.sym} 1300 -280 0 1 {name=l39 lab=SJINP}
C {lab_pin.sym} 1300 -220 0 1 {name=l40 lab=VSS}
C {capa.sym} 1400 -250 0 0 {name=CW10 value=15f}
C {lab_pin.sym} 1400 -280 0 1 {name=l41 lab=SJOUTP}
C {lab_pin.sym} 1400 -220 0 1 {name=l42 lab=VSS}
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
