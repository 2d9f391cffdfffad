v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -680 0 0 {name=p2 lab=INM}
C {opin.sym} -400 -660 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=CP}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=CN}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=VSS}
T {bias} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MB0 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -580 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -520 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=VSS}
T {1 uA bias diode, 0.5 uA a finger} 40 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MTN L=4 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -380 0 1 {name=l5 lab=TN}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 -320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=l8 lab=VSS}
T {tail of the n pair, 3 uA} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MB1 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=BP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {1 uA into the p bias diode} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MB2 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=BPC}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {1 uA for the p cascode bias} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=ABP}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VSS}
T {0.5 uA for the p class-ab stack} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -550 0 0 {name=MBP L=20 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -580 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 -550 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 540 -520 0 1 {name=l23 lab=BP}
C {lab_pin.sym} 540 -550 0 1 {name=l24 lab=VDD}
T {p bias diode, L=20 keeps the folding sources quiet} 560 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -350 0 0 {name=MTP L=20 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -380 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 500 -350 0 0 {name=l26 lab=BP}
C {lab_pin.sym} 540 -320 0 1 {name=l27 lab=TP}
C {lab_pin.sym} 540 -350 0 1 {name=l28 lab=VDD}
T {tail of the p pair, 1 uA} 560 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -150 0 0 {name=MBS L=20 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -180 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 500 -150 0 0 {name=l30 lab=BP}
C {lab_pin.sym} 540 -120 0 1 {name=l31 lab=BNC}
C {lab_pin.sym} 540 -150 0 1 {name=l32 lab=VDD}
T {1 uA for the n cascode bias} 560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 50 0 0 {name=MSN L=20 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 20 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 500 50 0 0 {name=l34 lab=BP}
C {lab_pin.sym} 540 80 0 1 {name=l35 lab=ABN}
C {lab_pin.sym} 540 50 0 1 {name=l36 lab=VDD}
T {0.5 uA for the n class-ab stack} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -550 0 0 {name=RPC
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -580 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1040 -520 0 1 {name=l38 lab=RPC}
C {lab_pin.sym} 1020 -550 0 0 {name=l39 lab=VSS}
T {0.2 V across the folding sources} 1080 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -350 0 0 {name=MBPC L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -380 0 1 {name=l40 lab=RPC}
C {lab_pin.sym} 1020 -350 0 0 {name=l41 lab=BPC}
C {lab_pin.sym} 1060 -320 0 1 {name=l42 lab=BPC}
C {lab_pin.sym} 1060 -350 0 1 {name=l43 lab=VDD}
T {copy of MC1} 1080 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -150 0 0 {name=MBNC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -180 0 1 {name=l44 lab=BNC}
C {lab_pin.sym} 1020 -150 0 0 {name=l45 lab=BNC}
C {lab_pin.sym} 1060 -120 0 1 {name=l46 lab=RNC}
C {lab_pin.sym} 1060 -150 0 1 {name=l47 lab=VSS}
T {copy of MD1} 1080 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 50 0 0 {name=RNC
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 20 0 1 {name=l48 lab=RNC}
C {lab_pin.sym} 1040 80 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 50 0 0 {name=l50 lab=VSS}
T {0.3 V across the summing mirror} 1080 10 0 0 0.2 0.2 {}
T {input pairs} 1660 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -550 0 0 {name=MNI1 L=2 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -580 0 1 {name=l51 lab=A1}
C {lab_pin.sym} 1640 -550 0 0 {name=l52 lab=INM}
C {lab_pin.sym} 1680 -520 0 1 {name=l53 lab=TN}
C {lab_pin.sym} 1680 -550 0 1 {name=l54 lab=VSS}
T {weak inversion at 1.5 uA, 160 um2 against flicker} 1700 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 -550 0 0 {name=MNI2 L=2 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 -580 0 1 {name=l55 lab=A2}
C {lab_pin.sym} 2160 -550 0 0 {name=l56 lab=INP}
C {lab_pin.sym} 2200 -520 0 1 {name=l57 lab=TN}
C {lab_pin.sym} 2200 -550 0 1 {name=l58 lab=VSS}
T {same as MNI1} 2220 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -350 0 0 {name=MPI1 L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -380 0 1 {name=l59 lab=TP}
C {lab_pin.sym} 1640 -350 0 0 {name=l60 lab=INM}
C {lab_pin.sym} 1680 -320 0 1 {name=l61 lab=B1}
C {lab_pin.sym} 1680 -350 0 1 {name=l62 lab=VDD}
T {lvt, so the pair conducts at VDD/2 in every corner} 1700 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -350 0 0 {name=MPI2 L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 -380 0 1 {name=l63 lab=TP}
C {lab_pin.sym} 2160 -350 0 0 {name=l64 lab=INP}
C {lab_pin.sym} 2200 -320 0 1 {name=l65 lab=B2}
C {lab_pin.sym} 2200 -350 0 1 {name=l66 lab=VDD}
T {same as MPI1} 2220 -390 0 0 0.2 0.2 {}
T {summing circuit} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MA1 L=20 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 620 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -20 650 0 0 {name=l68 lab=BP}
C {lab_pin.sym} 20 680 0 1 {name=l69 lab=A1}
C {lab_pin.sym} 20 650 0 1 {name=l70 lab=VDD}
T {folding source, 2 uA, L=20 against flicker} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 650 0 0 {name=MA2 L=20 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 620 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 500 650 0 0 {name=l72 lab=BP}
C {lab_pin.sym} 540 680 0 1 {name=l73 lab=A2}
C {lab_pin.sym} 540 650 0 1 {name=l74 lab=VDD}
T {same as MA1} 560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 820 0 1 {name=l75 lab=A1}
C {lab_pin.sym} -20 850 0 0 {name=l76 lab=BPC}
C {lab_pin.sym} 20 880 0 1 {name=l77 lab=X1}
C {lab_pin.sym} 20 850 0 1 {name=l78 lab=VDD}
T {weak inversion cascode} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 850 0 0 {name=MC2 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 820 0 1 {name=l79 lab=A2}
C {lab_pin.sym} 500 850 0 0 {name=l80 lab=BPC}
C {lab_pin.sym} 540 880 0 1 {name=l81 lab=CP}
C {lab_pin.sym} 540 850 0 1 {name=l82 lab=VDD}
T {same as MC1} 560 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MD1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1020 0 1 {name=l83 lab=Y1}
C {lab_pin.sym} -20 1050 0 0 {name=l84 lab=BNC}
C {lab_pin.sym} 20 1080 0 1 {name=l85 lab=B1}
C {lab_pin.sym} 20 1050 0 1 {name=l86 lab=VSS}
T {weak inversion cascode} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1050 0 0 {name=MD2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1020 0 1 {name=l87 lab=CN}
C {lab_pin.sym} 500 1050 0 0 {name=l88 lab=BNC}
C {lab_pin.sym} 540 1080 0 1 {name=l89 lab=B2}
C {lab_pin.sym} 540 1050 0 1 {name=l90 lab=VSS}
T {same as MD1} 560 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MM1 L=7 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1220 0 1 {name=l91 lab=B1}
C {lab_pin.sym} -20 1250 0 0 {name=l92 lab=Y1}
C {lab_pin.sym} 20 1280 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l94 lab=VSS}
T {summing mirror, L=7 keeps its pole above the vtoi crossover} 40 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1250 0 0 {name=MM2 L=7 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1220 0 1 {name=l95 lab=B2}
C {lab_pin.sym} 500 1250 0 0 {name=l96 lab=Y1}
C {lab_pin.sym} 540 1280 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 540 1250 0 1 {name=l98 lab=VSS}
T {same as MM1} 560 1210 0 0 0.2 0.2 {}
T {class-ab control} 1140 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 650 0 0 {name=MFN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 620 0 1 {name=l99 lab=X1}
C {lab_pin.sym} 1120 650 0 0 {name=l100 lab=ABN}
C {lab_pin.sym} 1160 680 0 1 {name=l101 lab=Y1}
C {lab_pin.sym} 1160 650 0 1 {name=l102 lab=VSS}
T {floating source, copy of MABN} 1180 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 850 0 0 {name=MFP L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 820 0 1 {name=l103 lab=X1}
C {lab_pin.sym} 1120 850 0 0 {name=l104 lab=ABP}
C {lab_pin.sym} 1160 880 0 1 {name=l105 lab=Y1}
C {lab_pin.sym} 1160 850 0 1 {name=l106 lab=VDD}
T {twice MABP, it carries the whole branch current} 1180 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 650 0 0 {name=MABN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 620 0 1 {name=l107 lab=CP}
C {lab_pin.sym} 1640 650 0 0 {name=l108 lab=ABN}
C {lab_pin.sym} 1680 680 0 1 {name=l109 lab=CN}
C {lab_pin.sym} 1680 650 0 1 {name=l110 lab=VSS}
T {class-ab control, 0.25 uA idle} 1700 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 850 0 0 {name=MABP L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 820 0 1 {name=l111 lab=CP}
C {lab_pin.sym} 1640 850 0 0 {name=l112 lab=ABP}
C {lab_pin.sym} 1680 880 0 1 {name=l113 lab=CN}
C {lab_pin.sym} 1680 850 0 1 {name=l114 lab=VDD}
T {class-ab control, 0.25 uA idle} 1700 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 650 0 0 {name=MDN2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 620 0 1 {name=l115 lab=ABN}
C {lab_pin.sym} 2160 650 0 0 {name=l116 lab=ABN}
C {lab_pin.sym} 2200 680 0 1 {name=l117 lab=SN}
C {lab_pin.sym} 2200 650 0 1 {name=l118 lab=VSS}
T {copy of MABN} 2220 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 850 0 0 {name=MDN1 L=0.5 W=6.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 820 0 1 {name=l119 lab=SN}
C {lab_pin.sym} 2160 850 0 0 {name=l120 lab=SN}
C {lab_pin.sym} 2200 880 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2200 850 0 1 {name=l122 lab=VSS}
T {one finger of MON} 2220 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 650 0 0 {name=MDP1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 620 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2680 650 0 0 {name=l124 lab=SP}
C {lab_pin.sym} 2720 680 0 1 {name=l125 lab=SP}
C {lab_pin.sym} 2720 650 0 1 {name=l126 lab=VDD}
T {one finger of MOP} 2740 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 850 0 0 {name=MDP2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 820 0 1 {name=l127 lab=SP}
C {lab_pin.sym} 2680 850 0 0 {name=l128 lab=ABP}
C {lab_pin.sym} 2720 880 0 1 {name=l129 lab=ABP}
C {lab_pin.sym} 2720 850 0 1 {name=l130 lab=VDD}
T {copy of MABP} 2740 810 0 0 0.2 0.2 {}
T {class-ab output} 1140 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1150 0 0 {name=MOP L=1 W=16 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1120 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1120 1150 0 0 {name=l132 lab=CP}
C {lab_pin.sym} 1160 1180 0 1 {name=l133 lab=OUT}
C {lab_pin.sym} 1160 1150 0 1 {name=l134 lab=VDD}
T {lvt, a pfet_01v8 leaves the class-ab control no room at ss -40 C 1.62 V} 1180 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1350 0 0 {name=MON L=0.5 W=50 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1320 0 1 {name=l135 lab=OUT}
C {lab_pin.sym} 1120 1350 0 0 {name=l136 lab=CN}
C {lab_pin.sym} 1160 1380 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1160 1350 0 1 {name=l138 lab=VSS}
T {7 uA idle, sinks 70 uA within 0.2 V of VSS} 1180 1310 0 0 0.2 0.2 {}
T {estimated wire loads} 3120 -700 0 0 0.3 0.3 {}
C {capa.sym} 3120 -550 0 0 {name=CW1 value=5f}
C {lab_pin.sym} 3120 -580 0 1 {name=l139 lab=TN}
C {lab_pin.sym} 3120 -520 0 1 {name=l140 lab=VSS}
C {capa.sym} 3220 -550 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 3220 -580 0 1 {name=l141 lab=TP}
C {lab_pin.sym} 3220 -520 0 1 {name=l142 lab=VSS}
C {capa.sym} 3320 -550 0 0 {name=CW3 value=10f}
C {lab_pin.sym} 3320 -580 0 1 {name=l143 lab=A1}
C {lab_pin.sym} 3320 -520 0 1 {name=l144 lab=VSS}
C {capa.sym} 3420 -550 0 0 {name=CW4 value=10f}
C {lab_pin.sym} 3420 -580 0 1 {name=l145 lab=A2}
C {lab_pin.sym} 3420 -520 0 1 {name=l146 lab=VSS}
C {capa.sym} 3520 -550 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 3520 -580 0 1 {name=l147 lab=B1}
C {lab_pin.sym} 3520 -520 0 1 {name=l148 lab=VSS}
C {capa.sym} 3120 -400 0 0 {name=CW6 value=10f}
C {lab_pin.sym} 3120 -430 0 1 {name=l149 lab=B2}
C {lab_pin.sym} 3120 -370 0 1 {name=l150 lab=VSS}
C {capa.sym} 3220 -400 0 0 {name=CW7 value=10f}
C {lab_pin.sym} 3220 -430 0 1 {name=l151 lab=X1}
C {lab_pin.sym} 3220 -370 0 1 {name=l152 lab=VSS}
C {capa.sym} 3320 -400 0 0 {name=CW8 value=10f}
C {lab_pin.sym} 3320 -430 0 1 {name=l153 lab=Y1}
C {lab_pin.sym} 3320 -370 0 1 {name=l154 lab=VSS}
C {capa.sym} 3420 -400 0 0 {name=CW9 value=15f}
C {lab_pin.sym} 3420 -430 0 1 {name=l155 lab=CP}
C {lab_pin.sym} 3420 -370 0 1 {name=l156 lab=VSS}
C {capa.sym} 3520 -400 0 0 {name=CW10 value=15f}
C {lab_pin.sym} 3520 -430 0 1 {name=l157 lab=CN}
C {lab_pin.sym} 3520 -370 0 1 {name=l158 lab=VSS}
C {capa.sym} 3120 -250 0 0 {name=CW11 value=20f}
C {lab_pin.sym} 3120 -280 0 1 {name=l159 lab=OUT}
C {lab_pin.sym} 3120 -220 0 1 {name=l160 lab=VSS}
C {capa.sym} 3220 -250 0 0 {name=CW12 value=5f}
C {lab_pin.sym} 3220 -280 0 1 {name=l161 lab=ABN}
C {lab_pin.sym} 3220 -220 0 1 {name=l162 lab=VSS}
C {capa.sym} 3320 -250 0 0 {name=CW13 value=5f}
C {lab_pin.sym} 3320 -280 0 1 {name=l163 lab=ABP}
C {lab_pin.sym} 3320 -220 0 1 {name=l164 lab=VSS}
C {capa.sym} 3420 -250 0 0 {name=CW14 value=10f}
C {lab_pin.sym} 3420 -280 0 1 {name=l165 lab=BP}
C {lab_pin.sym} 3420 -220 0 1 {name=l166 lab=VSS}
C {capa.sym} 3520 -250 0 0 {name=CW15 value=5f}
C {lab_pin.sym} 3520 -280 0 1 {name=l167 lab=BPC}
C {lab_pin.sym} 3520 -220 0 1 {name=l168 lab=VSS}
C {capa.sym} 3120 -100 0 0 {name=CW16 value=5f}
C {lab_pin.sym} 3120 -130 0 1 {name=l169 lab=BNC}
C {lab_pin.sym} 3120 -70 0 1 {name=l170 lab=VSS}
C {capa.sym} 3220 -100 0 0 {name=CW17 value=5f}
C {lab_pin.sym} 3220 -130 0 1 {name=l171 lab=IB}
C {lab_pin.sym} 3220 -70 0 1 {name=l172 lab=VSS}
C {capa.sym} 3320 -100 0 0 {name=CW18 value=10f}
C {lab_pin.sym} 3320 -130 0 1 {name=l173 lab=INP}
C {lab_pin.sym} 3320 -70 0 1 {name=l174 lab=VSS}
C {capa.sym} 3420 -100 0 0 {name=CW19 value=10f}
C {lab_pin.sym} 3420 -130 0 1 {name=l175 lab=INM}
C {lab_pin.sym} 3420 -70 0 1 {name=l176 lab=VSS}
T {CP and CN are the output gates, brought out for the miller networks} -400 -520 0 0 0.2 0.2 {}
