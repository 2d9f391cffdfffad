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
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MP1 L=0.5 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {400 um2 against flicker; W/L 1600 keeps 6 uA in weak inversion} 40 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=EP}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=GP1}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=EP}
C {lab_pin.sym} 20 -220 0 1 {name=l4 lab=SJINP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MP2 L=0.5 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP1} 340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -280 0 1 {name=l5 lab=EP}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=GP2}
C {lab_pin.sym} 320 -250 0 1 {name=l7 lab=EP}
C {lab_pin.sym} 320 -220 0 1 {name=l8 lab=SJOUTP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MN1 L=0.5 W=400 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {200 um2 against flicker; W/L 800 keeps 6 uA in weak inversion} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=SJINN}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=GN1}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 20 -20 0 1 {name=l12 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MN2 L=0.5 W=400 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MN1} 340 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -80 0 1 {name=l13 lab=SJOUTN}
C {lab_pin.sym} 280 -50 0 0 {name=l14 lab=GN2}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=EN}
C {lab_pin.sym} 320 -20 0 1 {name=l16 lab=EN}
T {well junctions, the kit's diodes without series resistance} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 600 -250 0 0 {name=D1 model=caplog_junction_pd2nw area=1900 perim=180 spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"}
T {n-well of MP1, MP2 to substrate} 620 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -280 0 1 {name=l17 lab=EP}
C {lab_pin.sym} 600 -220 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 -50 0 0 {name=D2 model=caplog_junction_pw2dn area=1000 perim=130 spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"}
T {p-well of MN1, MN2 to deep n-well} 620 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -20 0 1 {name=l20 lab=EN}
C {sky130_fd_pr/diode.sym} 600 100 0 0 {name=D3 model=caplog_junction_ps2dn area=1400 perim=150 spiceprefix=X
format="@spiceprefix@name @pinlist @model area=@area perim=@perim"}
T {deep n-well, tied to VDD, to substrate} 620 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=VSS}
T {estimated wire loads} 900 -400 0 0 0.3 0.3 {}
C {capa.sym} 900 -250 0 0 {name=CW1 value=10f}
C {lab_pin.sym} 900 -280 0 1 {name=l23 lab=SJINN}
C {lab_pin.sym} 900 -220 0 1 {name=l24 lab=VSS}
C {capa.sym} 1000 -250 0 0 {name=CW2 value=10f}
C {lab_pin.sym} 1000 -280 0 1 {name=l25 lab=SJOUTN}
C {lab_pin.sym} 1000 -220 0 1 {name=l26 lab=VSS}
C {capa.sym} 1100 -250 0 0 {name=CW3 value=15f}
C {lab_pin.sym} 1100 -280 0 1 {name=l27 lab=EN}
C {lab_pin.sym} 1100 -220 0 1 {name=l28 lab=VSS}
C {capa.sym} 1200 -250 0 0 {name=CW4 value=15f}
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
C {capa.sym} 1300 -250 0 0 {name=CW9 value=10f}
C {lab_pin.sym} 1300 -280 0 1 {name=l39 lab=SJINP}
C {lab_pin.sym} 1300 -220 0 1 {name=l40 lab=VSS}
C {capa.sym} 1400 -250 0 0 {name=CW10 value=10f}
C {lab_pin.sym} 1400 -280 0 1 {name=l41 lab=SJOUTP}
C {lab_pin.sym} 1400 -220 0 1 {name=l42 lab=VSS}
