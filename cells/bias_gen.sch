v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=EP}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -460 0 0 {name=p3 lab=GNB}
C {opin.sym} -400 -440 0 0 {name=p4 lab=GPB}
C {opin.sym} -400 -420 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 -400 0 0 {name=p6 lab=IB2}
C {opin.sym} -400 -380 0 0 {name=p7 lab=IBC}
C {opin.sym} -400 -360 0 0 {name=p8 lab=IU}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p10 lab=VSS}
T {ptat reference} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MR1 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=VNB}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=VNB}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSS}
T {unit side, weak inversion at 0.5 uA} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MR2 L=2 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VPB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=VNB}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=NS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
T {eight units of mr1} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 0 0 {name=RR1 W=0.35 L=142 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 20 0 1 {name=l9 lab=NS}
C {lab_pin.sym} 0 80 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l11 lab=VSS}
T {142 kOhm sets 0.5 uA at 27 C} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MR3 L=4 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=VNB}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=VPB}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VDD}
T {0.1 uA a finger, L=4 for output resistance} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MR4 L=4 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 380 0 1 {name=l16 lab=VPB}
C {lab_pin.sym} -20 350 0 0 {name=l17 lab=VPB}
C {lab_pin.sym} 20 320 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=VDD}
T {same as mr3} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l20 lab=DB}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=DB}
C {lab_pin.sym} 20 530 0 1 {name=l22 lab=VNB}
C {lab_pin.sym} 20 500 0 1 {name=l23 lab=VSS}
T {start-up, steers the divider current into vnb} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MS2 L=1 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 620 0 1 {name=l24 lab=DB}
C {lab_pin.sym} -20 650 0 0 {name=l25 lab=VNB}
C {lab_pin.sym} 20 680 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l27 lab=VSS}
T {sinks the divider current once running} 40 610 0 0 0.2 0.2 {}
T {reference levels} 520 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 520 -250 0 0 {name=RD1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -280 0 1 {name=l28 lab=rd1}
C {lab_pin.sym} 520 -220 0 1 {name=l29 lab=DB}
C {lab_pin.sym} 500 -250 0 0 {name=l30 lab=VSS}
T {300 kOhm units, taps at 0.4, 0.5 and 0.8 of vdd} 560 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -100 0 0 {name=RD2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -130 0 1 {name=l31 lab=rd2}
C {lab_pin.sym} 520 -70 0 1 {name=l32 lab=rd1}
C {lab_pin.sym} 500 -100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 50 0 0 {name=RD3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 20 0 1 {name=l34 lab=rd3}
C {lab_pin.sym} 520 80 0 1 {name=l35 lab=rd2}
C {lab_pin.sym} 500 50 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RD4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 1 {name=l37 lab=ENREF}
C {lab_pin.sym} 520 230 0 1 {name=l38 lab=rd3}
C {lab_pin.sym} 500 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 350 0 0 {name=RD5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 320 0 1 {name=l40 lab=VMREF}
C {lab_pin.sym} 520 380 0 1 {name=l41 lab=ENREF}
C {lab_pin.sym} 500 350 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 500 0 0 {name=RD6 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 470 0 1 {name=l43 lab=rd6}
C {lab_pin.sym} 520 530 0 1 {name=l44 lab=VMREF}
C {lab_pin.sym} 500 500 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 650 0 0 {name=RD7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 620 0 1 {name=l46 lab=rd7}
C {lab_pin.sym} 520 680 0 1 {name=l47 lab=rd6}
C {lab_pin.sym} 500 650 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 800 0 0 {name=RD8 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 770 0 1 {name=l49 lab=EPREF}
C {lab_pin.sym} 520 830 0 1 {name=l50 lab=rd7}
C {lab_pin.sym} 500 800 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 950 0 0 {name=RD9 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 920 0 1 {name=l52 lab=rd9}
C {lab_pin.sym} 520 980 0 1 {name=l53 lab=EPREF}
C {lab_pin.sym} 500 950 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -250 0 0 {name=RD10 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -280 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1040 -220 0 1 {name=l56 lab=rd9}
C {lab_pin.sym} 1020 -250 0 0 {name=l57 lab=VSS}
T {outputs} 1560 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -250 0 0 {name=MO1 L=4 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -220 0 1 {name=l58 lab=IB1}
C {lab_pin.sym} 1540 -250 0 0 {name=l59 lab=VPB}
C {lab_pin.sym} 1580 -280 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1580 -250 0 1 {name=l61 lab=VDD}
T {ten fingers of mr4, 1 uA} 1600 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=MO2 L=4 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -70 0 1 {name=l62 lab=IB2}
C {lab_pin.sym} 1540 -100 0 0 {name=l63 lab=VPB}
C {lab_pin.sym} 1580 -130 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1580 -100 0 1 {name=l65 lab=VDD}
T {same as mo1} 1600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 50 0 0 {name=MO3 L=4 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 80 0 1 {name=l66 lab=IBC}
C {lab_pin.sym} 1540 50 0 0 {name=l67 lab=VPB}
C {lab_pin.sym} 1580 20 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1580 50 0 1 {name=l69 lab=VDD}
T {same as mo1} 1600 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MO4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 230 0 1 {name=l70 lab=IU}
C {lab_pin.sym} 1540 200 0 0 {name=l71 lab=VPB}
C {lab_pin.sym} 1580 170 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1580 200 0 1 {name=l73 lab=VDD}
T {one finger, 0.1 uA} 1600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 350 0 0 {name=MC1 L=16 W=32 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 320 0 1 {name=l74 lab=PC}
C {lab_pin.sym} 1540 350 0 0 {name=l75 lab=NFC}
C {lab_pin.sym} 1580 380 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1580 350 0 1 {name=l77 lab=VSS}
T {32 fingers of mf3, 1.8 uA, gate filtered} 1600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 500 0 0 {name=MC2 L=1 W=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 530 0 1 {name=l78 lab=PC}
C {lab_pin.sym} 1540 500 0 0 {name=l79 lab=PC}
C {lab_pin.sym} 1580 470 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1580 500 0 1 {name=l81 lab=VDD}
T {four fingers of mc3, a low ratio keeps the reference noise out of i_cell} 1600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 650 0 0 {name=MC3 L=1 W=165 nf=66 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 680 0 1 {name=l82 lab=EP}
C {lab_pin.sym} 1540 650 0 0 {name=l83 lab=PC}
C {lab_pin.sym} 1580 620 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1580 650 0 1 {name=l85 lab=VDD}
T {66 fingers leave mv 14 uA at the p-half peak, vdsat near 0.1 V} 1600 610 0 0 0.2 0.2 {}
T {vgs over r} 2080 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -250 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -220 0 1 {name=l86 lab=TX}
C {lab_pin.sym} 2060 -250 0 0 {name=l87 lab=VPB}
C {lab_pin.sym} 2100 -280 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 2100 -250 0 1 {name=l89 lab=VDD}
T {0.1 uA into mt2} 2120 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -100 0 0 {name=MT2 L=1 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -130 0 1 {name=l90 lab=TX}
C {lab_pin.sym} 2060 -100 0 0 {name=l91 lab=TG}
C {lab_pin.sym} 2100 -70 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2100 -100 0 1 {name=l93 lab=VSS}
T {weak inversion keeps tg low when cold} 2120 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 50 0 0 {name=MT3 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 20 0 1 {name=l94 lab=VPT}
C {lab_pin.sym} 2060 50 0 0 {name=l95 lab=TX}
C {lab_pin.sym} 2100 80 0 1 {name=l96 lab=TG}
C {lab_pin.sym} 2100 50 0 1 {name=l97 lab=VSS}
T {follower} 2120 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MT4 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 230 0 1 {name=l98 lab=VPT}
C {lab_pin.sym} 2060 200 0 0 {name=l99 lab=VPT}
C {lab_pin.sym} 2100 170 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2100 200 0 1 {name=l101 lab=VDD}
T {short and wide for headroom of mt3} 2120 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 350 0 0 {name=CT1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 320 0 1 {name=l102 lab=TX}
C {lab_pin.sym} 2080 380 0 1 {name=l103 lab=VSS}
T {dominant pole of the local loop} 2120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 500 0 0 {name=RT1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 470 0 1 {name=l104 lab=rt1}
C {lab_pin.sym} 2080 530 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2060 500 0 0 {name=l106 lab=VSS}
T {2.1 MOhm, vgs of mt2 over it falls with temperature} 2120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 650 0 0 {name=RT2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 620 0 1 {name=l107 lab=rt2}
C {lab_pin.sym} 2080 680 0 1 {name=l108 lab=rt1}
C {lab_pin.sym} 2060 650 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 800 0 0 {name=RT3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 770 0 1 {name=l110 lab=rt3}
C {lab_pin.sym} 2080 830 0 1 {name=l111 lab=rt2}
C {lab_pin.sym} 2060 800 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 950 0 0 {name=RT4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 920 0 1 {name=l113 lab=rt4}
C {lab_pin.sym} 2080 980 0 1 {name=l114 lab=rt3}
C {lab_pin.sym} 2060 950 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -250 0 0 {name=RT5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -280 0 1 {name=l116 lab=rt5}
C {lab_pin.sym} 2600 -220 0 1 {name=l117 lab=rt4}
C {lab_pin.sym} 2580 -250 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -100 0 0 {name=RT6 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -130 0 1 {name=l119 lab=rt6}
C {lab_pin.sym} 2600 -70 0 1 {name=l120 lab=rt5}
C {lab_pin.sym} 2580 -100 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 50 0 0 {name=RT7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 20 0 1 {name=l122 lab=TG}
C {lab_pin.sym} 2600 80 0 1 {name=l123 lab=rt6}
C {lab_pin.sym} 2580 50 0 0 {name=l124 lab=VSS}
T {replica current} 3120 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -250 0 0 {name=MF1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 -220 0 1 {name=l125 lab=NF}
C {lab_pin.sym} 3100 -250 0 0 {name=l126 lab=VPB}
C {lab_pin.sym} 3140 -280 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3140 -250 0 1 {name=l128 lab=VDD}
T {ptat part, one finger of mr4} 3160 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -100 0 0 {name=MF2 L=0.5 W=25 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 -70 0 1 {name=l129 lab=NF}
C {lab_pin.sym} 3100 -100 0 0 {name=l130 lab=VPT}
C {lab_pin.sym} 3140 -130 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 3140 -100 0 1 {name=l132 lab=VDD}
T {vgs over r part, five fingers of mt4} 3160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 50 0 0 {name=MF3 L=16 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 20 0 1 {name=l133 lab=NF}
C {lab_pin.sym} 3100 50 0 0 {name=l134 lab=NF}
C {lab_pin.sym} 3140 80 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3140 50 0 1 {name=l136 lab=VSS}
T {about 55 nA a finger, long for matching} 3160 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 200 0 0 {name=MF5 L=16 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 170 0 1 {name=l137 lab=PF}
C {lab_pin.sym} 3100 200 0 0 {name=l138 lab=NF}
C {lab_pin.sym} 3140 230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3140 200 0 1 {name=l140 lab=VSS}
T {same as mf3} 3160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 350 0 0 {name=MF6 L=8 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 380 0 1 {name=l141 lab=PF}
C {lab_pin.sym} 3100 350 0 0 {name=l142 lab=PF}
C {lab_pin.sym} 3140 320 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 3140 350 0 1 {name=l144 lab=VDD}
T {long for matching} 3160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 500 0 0 {name=MF7 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 530 0 1 {name=l145 lab=DNR}
C {lab_pin.sym} 3100 500 0 0 {name=l146 lab=PF}
C {lab_pin.sym} 3140 470 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 3140 500 0 1 {name=l148 lab=VDD}
T {one finger, n replica current} 3160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 650 0 0 {name=MF8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 620 0 1 {name=l149 lab=DPR}
C {lab_pin.sym} 3100 650 0 0 {name=l150 lab=NF}
C {lab_pin.sym} 3140 680 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3140 650 0 1 {name=l152 lab=VSS}
T {one finger, p replica current} 3160 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 800 0 0 {name=MF4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 770 0 1 {name=l153 lab=ENREF}
C {lab_pin.sym} 3100 800 0 0 {name=l154 lab=NF}
C {lab_pin.sym} 3140 830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3140 800 0 1 {name=l156 lab=VSS}
T {takes back what mqn puts into enref} 3160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 950 0 0 {name=MF9 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 980 0 1 {name=l157 lab=EPREF}
C {lab_pin.sym} 3100 950 0 0 {name=l158 lab=PF}
C {lab_pin.sym} 3140 920 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 3140 950 0 1 {name=l160 lab=VDD}
T {gives back what mqp takes from epref} 3160 910 0 0 0.2 0.2 {}
T {n replica} 3640 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -250 0 0 {name=MQN L=0.5 W=100 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3660 -280 0 1 {name=l161 lab=DNR}
C {lab_pin.sym} 3620 -250 0 0 {name=l162 lab=GNREP}
C {lab_pin.sym} 3660 -220 0 1 {name=l163 lab=ENREF}
C {lab_pin.sym} 3660 -250 0 1 {name=l164 lab=ENREF}
T {five of the forty core fingers} 3680 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 -100 0 0 {name=RQN W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 -130 0 1 {name=l165 lab=GNB}
C {lab_pin.sym} 3640 -70 0 1 {name=l166 lab=GNREP}
C {lab_pin.sym} 3620 -100 0 0 {name=l167 lab=VSS}
T {loop injection point} 3680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 50 0 0 {name=RLN1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 20 0 1 {name=l168 lab=rln1}
C {lab_pin.sym} 3640 80 0 1 {name=l169 lab=VMREF}
C {lab_pin.sym} 3620 50 0 0 {name=l170 lab=VSS}
T {drain load, carries no current at balance} 3680 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 200 0 0 {name=RLN2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3640 170 0 1 {name=l171 lab=DNR}
C {lab_pin.sym} 3640 230 0 1 {name=l172 lab=rln1}
C {lab_pin.sym} 3620 200 0 0 {name=l173 lab=VSS}
T {p replica} 4160 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -250 0 0 {name=MQP L=0.5 W=200 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 -220 0 1 {name=l178 lab=DPR}
C {lab_pin.sym} 4140 -250 0 0 {name=l179 lab=GPREP}
C {lab_pin.sym} 4180 -280 0 1 {name=l180 lab=EPREF}
C {lab_pin.sym} 4180 -250 0 1 {name=l181 lab=EPREF}
T {ten of the eighty core fingers} 4200 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 -100 0 0 {name=RQP W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 -130 0 1 {name=l182 lab=GPB}
C {lab_pin.sym} 4160 -70 0 1 {name=l183 lab=GPREP}
C {lab_pin.sym} 4140 -100 0 0 {name=l184 lab=VSS}
T {loop injection point} 4200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 50 0 0 {name=RLP1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 20 0 1 {name=l185 lab=rlp1}
C {lab_pin.sym} 4160 80 0 1 {name=l186 lab=VMREF}
C {lab_pin.sym} 4140 50 0 0 {name=l187 lab=VSS}
T {drain load, carries no current at balance} 4200 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 200 0 0 {name=RLP2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 170 0 1 {name=l188 lab=DPR}
C {lab_pin.sym} 4160 230 0 1 {name=l189 lab=rlp1}
C {lab_pin.sym} 4140 200 0 0 {name=l190 lab=VSS}
T {n gate driver} 4680 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 -250 0 0 {name=MN1 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 -280 0 1 {name=l193 lab=NT}
C {lab_pin.sym} 4660 -250 0 0 {name=l194 lab=VNB}
C {lab_pin.sym} 4700 -220 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 4700 -250 0 1 {name=l196 lab=VSS}
T {tail, one finger of mr1} 4720 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 -100 0 0 {name=MN2 L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 -130 0 1 {name=l197 lab=NA}
C {lab_pin.sym} 4660 -100 0 0 {name=l198 lab=VMREF}
C {lab_pin.sym} 4700 -70 0 1 {name=l199 lab=NT}
C {lab_pin.sym} 4700 -100 0 1 {name=l200 lab=VSS}
T {80 um2 against offset and flicker} 4720 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 50 0 0 {name=MN3 L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 20 0 1 {name=l201 lab=NB}
C {lab_pin.sym} 4660 50 0 0 {name=l202 lab=DNR}
C {lab_pin.sym} 4700 80 0 1 {name=l203 lab=NT}
C {lab_pin.sym} 4700 50 0 1 {name=l204 lab=VSS}
T {same as mn2} 4720 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 200 0 0 {name=MN4 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 230 0 1 {name=l205 lab=NA}
C {lab_pin.sym} 4660 200 0 0 {name=l206 lab=NA}
C {lab_pin.sym} 4700 170 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 4700 200 0 1 {name=l208 lab=VDD}
T {mirror load} 4720 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 350 0 0 {name=MN5 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 380 0 1 {name=l209 lab=NB}
C {lab_pin.sym} 4660 350 0 0 {name=l210 lab=NA}
C {lab_pin.sym} 4700 320 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 4700 350 0 1 {name=l212 lab=VDD}
T {same as mn4} 4720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 500 0 0 {name=MN6 L=1 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 530 0 1 {name=l213 lab=GNB}
C {lab_pin.sym} 4660 500 0 0 {name=l214 lab=NB}
C {lab_pin.sym} 4700 470 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 4700 500 0 1 {name=l216 lab=VDD}
T {3 uA output} 4720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 650 0 0 {name=MN7 L=2 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4700 620 0 1 {name=l217 lab=GNB}
C {lab_pin.sym} 4660 650 0 0 {name=l218 lab=VNB}
C {lab_pin.sym} 4700 680 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 4700 650 0 1 {name=l220 lab=VSS}
T {3 uA, room to sink 1.5 uA of trim current} 4720 610 0 0 0.2 0.2 {}
T {miller, holds 15 pF of gate load} 4680 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4680 1500 0 0 {name=CN1A model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4680 1470 0 1 {name=l1000 lab=GNB}
C {lab_pin.sym} 4680 1530 0 1 {name=l1001 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 1500 0 0 {name=CN1B model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4760 1470 0 1 {name=l1002 lab=GNB}
C {lab_pin.sym} 4760 1530 0 1 {name=l1003 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4840 1500 0 0 {name=CN1C model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4840 1470 0 1 {name=l1004 lab=GNB}
C {lab_pin.sym} 4840 1530 0 1 {name=l1005 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4920 1500 0 0 {name=CN1D model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4920 1470 0 1 {name=l1006 lab=GNB}
C {lab_pin.sym} 4920 1530 0 1 {name=l1007 lab=NZ}
C {sky130_fd_pr/res_high_po.sym} 4680 950 0 0 {name=RN1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4680 920 0 1 {name=l223 lab=NZ}
C {lab_pin.sym} 4680 980 0 1 {name=l224 lab=NB}
C {lab_pin.sym} 4660 950 0 0 {name=l225 lab=VSS}
T {puts the miller zero in the left half-plane} 4720 910 0 0 0.2 0.2 {}
T {p gate driver} 5200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -250 0 0 {name=MP1 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 -280 0 1 {name=l226 lab=PT}
C {lab_pin.sym} 5180 -250 0 0 {name=l227 lab=VNB}
C {lab_pin.sym} 5220 -220 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 5220 -250 0 1 {name=l229 lab=VSS}
T {tail, one finger of mr1} 5240 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=MP2 L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 -130 0 1 {name=l230 lab=PA}
C {lab_pin.sym} 5180 -100 0 0 {name=l231 lab=VMREF}
C {lab_pin.sym} 5220 -70 0 1 {name=l232 lab=PT}
C {lab_pin.sym} 5220 -100 0 1 {name=l233 lab=VSS}
T {80 um2 against offset and flicker} 5240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 50 0 0 {name=MP3 L=2 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 20 0 1 {name=l234 lab=PB}
C {lab_pin.sym} 5180 50 0 0 {name=l235 lab=DPR}
C {lab_pin.sym} 5220 80 0 1 {name=l236 lab=PT}
C {lab_pin.sym} 5220 50 0 1 {name=l237 lab=VSS}
T {same as mp2} 5240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 200 0 0 {name=MP4 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 230 0 1 {name=l238 lab=PA}
C {lab_pin.sym} 5180 200 0 0 {name=l239 lab=PA}
C {lab_pin.sym} 5220 170 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 5220 200 0 1 {name=l241 lab=VDD}
T {mirror load} 5240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 350 0 0 {name=MP5 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 380 0 1 {name=l242 lab=PB}
C {lab_pin.sym} 5180 350 0 0 {name=l243 lab=PA}
C {lab_pin.sym} 5220 320 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 5220 350 0 1 {name=l245 lab=VDD}
T {same as mp4} 5240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 500 0 0 {name=MP6 L=1 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 530 0 1 {name=l246 lab=GPB}
C {lab_pin.sym} 5180 500 0 0 {name=l247 lab=PB}
C {lab_pin.sym} 5220 470 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 5220 500 0 1 {name=l249 lab=VDD}
T {2 uA output} 5240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 650 0 0 {name=MP7 L=2 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 620 0 1 {name=l250 lab=GPB}
C {lab_pin.sym} 5180 650 0 0 {name=l251 lab=VNB}
C {lab_pin.sym} 5220 680 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 5220 650 0 1 {name=l253 lab=VSS}
T {2 uA} 5240 610 0 0 0.2 0.2 {}
T {miller, holds 15 pF of gate load} 5200 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1500 0 0 {name=CP1A model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 1470 0 1 {name=l1008 lab=GPB}
C {lab_pin.sym} 5200 1530 0 1 {name=l1009 lab=PZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5280 1500 0 0 {name=CP1B model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 5280 1470 0 1 {name=l1010 lab=GPB}
C {lab_pin.sym} 5280 1530 0 1 {name=l1011 lab=PZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5360 1500 0 0 {name=CP1C model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 5360 1470 0 1 {name=l1012 lab=GPB}
C {lab_pin.sym} 5360 1530 0 1 {name=l1013 lab=PZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5440 1500 0 0 {name=CP1D model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 5440 1470 0 1 {name=l1014 lab=GPB}
C {lab_pin.sym} 5440 1530 0 1 {name=l1015 lab=PZ}
C {sky130_fd_pr/res_high_po.sym} 5200 950 0 0 {name=RP1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5200 920 0 1 {name=l256 lab=PZ}
C {lab_pin.sym} 5200 980 0 1 {name=l257 lab=PB}
C {lab_pin.sym} 5180 950 0 0 {name=l258 lab=VSS}
T {puts the miller zero in the left half-plane} 5240 910 0 0 0.2 0.2 {}
T {10 pF of its own, the copier bootstraps its gates on gpb} 5200 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1800 0 0 {name=CP2A model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 1770 0 1 {name=l1016 lab=GPB}
C {lab_pin.sym} 5200 1830 0 1 {name=l1017 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5280 1800 0 0 {name=CP2B model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5280 1770 0 1 {name=l1018 lab=GPB}
C {lab_pin.sym} 5280 1830 0 1 {name=l1019 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5360 1800 0 0 {name=CP2C model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5360 1770 0 1 {name=l1020 lab=GPB}
C {lab_pin.sym} 5360 1830 0 1 {name=l1021 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5440 1800 0 0 {name=CP2D model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5440 1770 0 1 {name=l1022 lab=GPB}
C {lab_pin.sym} 5440 1830 0 1 {name=l1023 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1940 0 0 {name=CP2E model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 1910 0 1 {name=l1024 lab=GPB}
C {lab_pin.sym} 5200 1970 0 1 {name=l1025 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5280 1940 0 0 {name=CP2F model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5280 1910 0 1 {name=l1026 lab=GPB}
C {lab_pin.sym} 5280 1970 0 1 {name=l1027 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5360 1940 0 0 {name=CP2G model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5360 1910 0 1 {name=l1028 lab=GPB}
C {lab_pin.sym} 5360 1970 0 1 {name=l1029 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5440 1940 0 0 {name=CP2H model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5440 1910 0 1 {name=l1030 lab=GPB}
C {lab_pin.sym} 5440 1970 0 1 {name=l1031 lab=VSS}
T {bias element} 5720 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 -250 0 0 {name=ME1 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5740 -280 0 1 {name=l259 lab=ET}
C {lab_pin.sym} 5700 -250 0 0 {name=l260 lab=VNB}
C {lab_pin.sym} 5740 -220 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 5740 -250 0 1 {name=l262 lab=VSS}
T {tail, 0.5 uA} 5760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 -100 0 0 {name=ME2 L=4 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5740 -130 0 1 {name=l263 lab=EA}
C {lab_pin.sym} 5700 -100 0 0 {name=l264 lab=SENY}
C {lab_pin.sym} 5740 -70 0 1 {name=l265 lab=ET}
C {lab_pin.sym} 5740 -100 0 1 {name=l266 lab=VSS}
T {weak inversion pair, L=4 against offset} 5760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 50 0 0 {name=ME3 L=4 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5740 20 0 1 {name=l267 lab=VBDRV}
C {lab_pin.sym} 5700 50 0 0 {name=l268 lab=SENX}
C {lab_pin.sym} 5740 80 0 1 {name=l269 lab=ET}
C {lab_pin.sym} 5740 50 0 1 {name=l270 lab=VSS}
T {same as me2} 5760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 200 0 0 {name=ME4 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5740 230 0 1 {name=l271 lab=EA}
C {lab_pin.sym} 5700 200 0 0 {name=l272 lab=EA}
C {lab_pin.sym} 5740 170 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 5740 200 0 1 {name=l274 lab=VDD}
T {mirror load} 5760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 350 0 0 {name=ME5 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5740 380 0 1 {name=l275 lab=VBDRV}
C {lab_pin.sym} 5700 350 0 0 {name=l276 lab=EA}
C {lab_pin.sym} 5740 320 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 5740 350 0 1 {name=l278 lab=VDD}
T {same as me4} 5760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5720 500 0 0 {name=RE1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5720 470 0 1 {name=l279 lab=VBDRV}
C {lab_pin.sym} 5720 530 0 1 {name=l280 lab=VBGATE}
C {lab_pin.sym} 5700 500 0 0 {name=l281 lab=VSS}
T {loop injection point} 5760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 650 0 0 {name=MV L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5740 620 0 1 {name=l282 lab=EP}
C {lab_pin.sym} 5700 650 0 0 {name=l283 lab=VBGATE}
C {lab_pin.sym} 5740 680 0 1 {name=l284 lab=EN}
C {lab_pin.sym} 5740 650 0 1 {name=l285 lab=EN}
T {14 to 32 uA near weak inversion} 5760 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 800 0 0 {name=CE1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 5720 770 0 1 {name=l286 lab=VBDRV}
C {lab_pin.sym} 5720 830 0 1 {name=l287 lab=EP}
T {miller} 5760 760 0 0 0.2 0.2 {}
T {10 pF holds ep - en above the loop bandwidth} 5720 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 1500 0 0 {name=CE2A model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5720 1470 0 1 {name=l1032 lab=EP}
C {lab_pin.sym} 5720 1530 0 1 {name=l1033 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 1500 0 0 {name=CE2B model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 1470 0 1 {name=l1034 lab=EP}
C {lab_pin.sym} 5800 1530 0 1 {name=l1035 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5880 1500 0 0 {name=CE2C model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5880 1470 0 1 {name=l1036 lab=EP}
C {lab_pin.sym} 5880 1530 0 1 {name=l1037 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5960 1500 0 0 {name=CE2D model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5960 1470 0 1 {name=l1038 lab=EP}
C {lab_pin.sym} 5960 1530 0 1 {name=l1039 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 1640 0 0 {name=CE2E model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5720 1610 0 1 {name=l1040 lab=EP}
C {lab_pin.sym} 5720 1670 0 1 {name=l1041 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 1640 0 0 {name=CE2F model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 1610 0 1 {name=l1042 lab=EP}
C {lab_pin.sym} 5800 1670 0 1 {name=l1043 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5880 1640 0 0 {name=CE2G model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5880 1610 0 1 {name=l1044 lab=EP}
C {lab_pin.sym} 5880 1670 0 1 {name=l1045 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5960 1640 0 0 {name=CE2H model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 5960 1610 0 1 {name=l1046 lab=EP}
C {lab_pin.sym} 5960 1670 0 1 {name=l1047 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6240 50 0 0 {name=CX1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6240 20 0 1 {name=l294 lab=EN}
C {lab_pin.sym} 6240 80 0 1 {name=l295 lab=SENX}
T {keeps the divider ratio flat at high frequency} 6280 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6240 200 0 0 {name=CY1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6240 170 0 1 {name=l296 lab=EP}
C {lab_pin.sym} 6240 230 0 1 {name=l297 lab=SENY}
T {same as cx1} 6280 160 0 0 0.2 0.2 {}
T {bias element dividers} 6760 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 6760 -250 0 0 {name=RX1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 -280 0 1 {name=l298 lab=rx1}
C {lab_pin.sym} 6760 -220 0 1 {name=l299 lab=EN}
C {lab_pin.sym} 6740 -250 0 0 {name=l300 lab=VSS}
T {senx two units above en} 6800 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6760 -100 0 0 {name=RX2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 -130 0 1 {name=l301 lab=SENX}
C {lab_pin.sym} 6760 -70 0 1 {name=l302 lab=rx1}
C {lab_pin.sym} 6740 -100 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 50 0 0 {name=RX3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 20 0 1 {name=l304 lab=rx3}
C {lab_pin.sym} 6760 80 0 1 {name=l305 lab=SENX}
C {lab_pin.sym} 6740 50 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 200 0 0 {name=RX4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 170 0 1 {name=l307 lab=rx4}
C {lab_pin.sym} 6760 230 0 1 {name=l308 lab=rx3}
C {lab_pin.sym} 6740 200 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 350 0 0 {name=RX5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 320 0 1 {name=l310 lab=rx5}
C {lab_pin.sym} 6760 380 0 1 {name=l311 lab=rx4}
C {lab_pin.sym} 6740 350 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 500 0 0 {name=RX6 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 470 0 1 {name=l313 lab=rx6}
C {lab_pin.sym} 6760 530 0 1 {name=l314 lab=rx5}
C {lab_pin.sym} 6740 500 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 650 0 0 {name=RX7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 620 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 6760 680 0 1 {name=l317 lab=rx6}
C {lab_pin.sym} 6740 650 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6760 800 0 0 {name=RY1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 770 0 1 {name=l319 lab=ry1}
C {lab_pin.sym} 6760 830 0 1 {name=l320 lab=VSS}
C {lab_pin.sym} 6740 800 0 0 {name=l321 lab=VSS}
T {seny five units above vss} 6800 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6760 950 0 0 {name=RY2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6760 920 0 1 {name=l322 lab=ry2}
C {lab_pin.sym} 6760 980 0 1 {name=l323 lab=ry1}
C {lab_pin.sym} 6740 950 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7280 -250 0 0 {name=RY3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7280 -280 0 1 {name=l325 lab=ry3}
C {lab_pin.sym} 7280 -220 0 1 {name=l326 lab=ry2}
C {lab_pin.sym} 7260 -250 0 0 {name=l327 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7280 -100 0 0 {name=RY4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7280 -130 0 1 {name=l328 lab=ry4}
C {lab_pin.sym} 7280 -70 0 1 {name=l329 lab=ry3}
C {lab_pin.sym} 7260 -100 0 0 {name=l330 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7280 50 0 0 {name=RY5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7280 20 0 1 {name=l331 lab=SENY}
C {lab_pin.sym} 7280 80 0 1 {name=l332 lab=ry4}
C {lab_pin.sym} 7260 50 0 0 {name=l333 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7280 200 0 0 {name=RY6 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7280 170 0 1 {name=l334 lab=ry6}
C {lab_pin.sym} 7280 230 0 1 {name=l335 lab=SENY}
C {lab_pin.sym} 7260 200 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7280 350 0 0 {name=RY7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7280 320 0 1 {name=l337 lab=EP}
C {lab_pin.sym} 7280 380 0 1 {name=l338 lab=ry6}
C {lab_pin.sym} 7260 350 0 0 {name=l339 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 800 0 0 {name=RCF W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 770 0 1 {name=l390 lab=NF}
C {lab_pin.sym} 1560 830 0 1 {name=l391 lab=NFC}
C {lab_pin.sym} 1540 800 0 0 {name=l392 lab=VSS}
T {2.2 MOhm, with cf the nf noise into i_cell rolls off near 3 kHz} 1600 760 0 0 0.2 0.2 {}
T {20 pF} 1560 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1500 0 0 {name=CFA model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 1 {name=l1048 lab=NFC}
C {lab_pin.sym} 1560 1530 0 1 {name=l1049 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1500 0 0 {name=CFB model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1470 0 1 {name=l1050 lab=NFC}
C {lab_pin.sym} 1640 1530 0 1 {name=l1051 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1500 0 0 {name=CFC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l1052 lab=NFC}
C {lab_pin.sym} 1720 1530 0 1 {name=l1053 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=CFD model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l1054 lab=NFC}
C {lab_pin.sym} 1800 1530 0 1 {name=l1055 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1640 0 0 {name=CFE model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1610 0 1 {name=l1056 lab=NFC}
C {lab_pin.sym} 1560 1670 0 1 {name=l1057 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1640 0 0 {name=CFF model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1610 0 1 {name=l1058 lab=NFC}
C {lab_pin.sym} 1640 1670 0 1 {name=l1059 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1640 0 0 {name=CFG model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 1610 0 1 {name=l1060 lab=NFC}
C {lab_pin.sym} 1720 1670 0 1 {name=l1061 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1640 0 0 {name=CFH model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1610 0 1 {name=l1062 lab=NFC}
C {lab_pin.sym} 1800 1670 0 1 {name=l1063 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1780 0 0 {name=CFI model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1750 0 1 {name=l1064 lab=NFC}
C {lab_pin.sym} 1560 1810 0 1 {name=l1065 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1780 0 0 {name=CFJ model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1750 0 1 {name=l1066 lab=NFC}
C {lab_pin.sym} 1640 1810 0 1 {name=l1067 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1780 0 0 {name=CFK model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 1750 0 1 {name=l1068 lab=NFC}
C {lab_pin.sym} 1720 1810 0 1 {name=l1069 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1780 0 0 {name=CFL model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1750 0 1 {name=l1070 lab=NFC}
C {lab_pin.sym} 1800 1810 0 1 {name=l1071 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1920 0 0 {name=CFM model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1890 0 1 {name=l1072 lab=NFC}
C {lab_pin.sym} 1560 1950 0 1 {name=l1073 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1920 0 0 {name=CFN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1890 0 1 {name=l1074 lab=NFC}
C {lab_pin.sym} 1640 1950 0 1 {name=l1075 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1920 0 0 {name=CFO model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 1890 0 1 {name=l1076 lab=NFC}
C {lab_pin.sym} 1720 1950 0 1 {name=l1077 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1920 0 0 {name=CFP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 1 {name=l1078 lab=NFC}
C {lab_pin.sym} 1800 1950 0 1 {name=l1079 lab=VSS}
