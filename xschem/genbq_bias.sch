v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -500 -110 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} -500 -80 0 0 {name=p5 lab=ibias1}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=ibias2}
C {devices/opin.sym} -500 -20 0 0 {name=p7 lab=ok}
T {PMOS MIRROR} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, long for output resistance
and matching at 0.5 uA} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ngate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, same unit} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pgate}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MO1A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two units per output} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=ibias1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MO1B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=ibias1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MO2A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=ibias2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MO2B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=ibias2}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MVP L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {narrow and long, about 0.1 uA} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=vmid_low}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {BETA MULTIPLIER} -40 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide, near weak inversion at 0.5 uA} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=ngate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=ngate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN2A L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four units of MN1 set K = 4} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=pgate}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=ngate}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=rtop}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN2B L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l37 lab=pgate}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 lab=ngate}
C {devices/lab_pin.sym} 620 430 0 1 {name=l39 lab=rtop}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN2C L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit} 940 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 1 {name=l41 lab=pgate}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 lab=ngate}
C {devices/lab_pin.sym} 920 430 0 1 {name=l43 lab=rtop}
C {devices/lab_pin.sym} 920 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN2D L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit} 1240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=pgate}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=ngate}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=rtop}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R1 W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
T {n Vt ln(K) across it gives 0.5 uA
per branch. Narrowest high-po for area} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l49 lab=rtop}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l51 lab=vss}
T {ENABLE} -40 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MEIP L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small inverter, L = 0.5} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 20 830 0 1 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MEIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L = 0.5, off across the supply when disabled} 40 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l56 lab=en_b}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MEP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls pgate to vdd, minimum size} 340 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 770 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 320 830 0 1 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 320 800 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds ngate at vss, minimum size} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 1 {name=l64 lab=ngate}
C {devices/lab_pin.sym} 580 800 0 0 {name=l65 lab=en_b}
C {devices/lab_pin.sym} 620 830 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l67 lab=vss}
T {START-UP} -40 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MSE L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the pull-up when disabled} 40 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l69 lab=en_b}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l70 lab=pull1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MSP1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest pfet. Four in series keep
the pull-up to tens of nA. Gates on ngate
so that it weakens once current flows} 340 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l72 lab=pull1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l73 lab=ngate}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l74 lab=pull2}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MSP2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSP1} 640 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l76 lab=pull2}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l77 lab=ngate}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l78 lab=pull3}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MSP3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSP1} 940 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l80 lab=pull3}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l81 lab=ngate}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l82 lab=pull4}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MSP4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSP1} 1240 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l84 lab=pull4}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l85 lab=ngate}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l86 lab=start}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MSR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets start high while disabled,
so that ok stays low at the enable edge} 1540 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l89 lab=en}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l90 lab=start}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {quarter copy of MN1 outvotes the pull-up} 40 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l92 lab=start}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l93 lab=ngate}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {kicks pgate low while start is high} 340 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l96 lab=pgate}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l97 lab=start}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l98 lab=kick}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MSUE L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens the kick path only when enabled} 640 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l100 lab=kick}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l101 lab=en}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l103 lab=vss}
T {OK DETECTOR} -40 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MVN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {beats the 0.1 uA copy once vmid
passes 0.5 to 0.7 V} 40 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l104 lab=vmid_low}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l105 lab=vmid}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MVR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps vmid_low defined when disabled} 340 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l108 lab=vmid_low}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l109 lab=en_b}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MKPA L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR of start and vmid_low,
L = 0.5 throughout for leakage} 640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l113 lab=vmid_low}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l114 lab=ok_stack}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MKPB L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nfet width for the stack} 940 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l116 lab=ok_stack}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l117 lab=start}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l118 lab=ok}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MKNA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum width} 1240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l120 lab=ok}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l121 lab=start}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MKNB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum width} 1540 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l124 lab=ok}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l125 lab=vmid_low}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l127 lab=vss}
T {WIRE LOAD ESTIMATE} -40 2280 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2400 0 0 {name=CWPG value=5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l128 lab=pgate}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l129 lab=vss}
C {devices/capa.sym} 200 2400 0 0 {name=CWNG value=3f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 200 2370 0 1 {name=l130 lab=ngate}
C {devices/lab_pin.sym} 200 2430 0 1 {name=l131 lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=CWRT value=2f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 400 2370 0 1 {name=l132 lab=rtop}
C {devices/lab_pin.sym} 400 2430 0 1 {name=l133 lab=vss}
C {devices/capa.sym} 600 2400 0 0 {name=CWST value=2f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l134 lab=start}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l135 lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=CWKI value=0.5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l136 lab=kick}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l137 lab=vss}
C {devices/capa.sym} 1000 2400 0 0 {name=CWP1 value=0.5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 1000 2370 0 1 {name=l138 lab=pull1}
C {devices/lab_pin.sym} 1000 2430 0 1 {name=l139 lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=CWP2 value=0.5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l140 lab=pull2}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l141 lab=vss}
C {devices/capa.sym} 1400 2400 0 0 {name=CWP3 value=0.5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 1400 2370 0 1 {name=l142 lab=pull3}
C {devices/lab_pin.sym} 1400 2430 0 1 {name=l143 lab=vss}
C {devices/capa.sym} 1600 2400 0 0 {name=CWP4 value=0.5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l144 lab=pull4}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l145 lab=vss}
C {devices/capa.sym} 1800 2400 0 0 {name=CWEB value=2f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l146 lab=en_b}
C {devices/lab_pin.sym} 1800 2430 0 1 {name=l147 lab=vss}
C {devices/capa.sym} 2000 2400 0 0 {name=CWEN value=2f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l148 lab=en}
C {devices/lab_pin.sym} 2000 2430 0 1 {name=l149 lab=vss}
C {devices/capa.sym} 2200 2400 0 0 {name=CWVL value=1f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 2200 2370 0 1 {name=l150 lab=vmid_low}
C {devices/lab_pin.sym} 2200 2430 0 1 {name=l151 lab=vss}
C {devices/capa.sym} 2400 2400 0 0 {name=CWVM value=2f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 2400 2370 0 1 {name=l152 lab=vmid}
C {devices/lab_pin.sym} 2400 2430 0 1 {name=l153 lab=vss}
C {devices/capa.sym} 2600 2400 0 0 {name=CWOS value=0.5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 2600 2370 0 1 {name=l154 lab=ok_stack}
C {devices/lab_pin.sym} 2600 2430 0 1 {name=l155 lab=vss}
C {devices/capa.sym} 2800 2400 0 0 {name=CWOK value=2f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 2800 2370 0 1 {name=l156 lab=ok}
C {devices/lab_pin.sym} 2800 2430 0 1 {name=l157 lab=vss}
C {devices/capa.sym} 3000 2400 0 0 {name=CWI1 value=5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 3000 2370 0 1 {name=l158 lab=ibias1}
C {devices/lab_pin.sym} 3000 2430 0 1 {name=l159 lab=vss}
C {devices/capa.sym} 3200 2400 0 0 {name=CWI2 value=5f m=1 device="wire estimate"}
C {devices/lab_pin.sym} 3200 2370 0 1 {name=l160 lab=ibias2}
C {devices/lab_pin.sym} 3200 2430 0 1 {name=l161 lab=vss}
