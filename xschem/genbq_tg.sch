v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -380 -140 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -380 -110 0 0 {name=p4 lab=onb}
C {devices/iopin.sym} -380 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -50 0 0 {name=p6 lab=vss}
T {SWITCH PAIR} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: conducts at mid-rail at 1.62 V and -40 C;
short and narrow for little charge injection} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP L=0.35 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {shortest lvt pfet at twice the nfet width. Per um it conducts
4 to 6 times less than the nfet, half the nfet's current at mid-rail at tt;
it carries the gate above mid-rail, where body effect shuts the nfet} 300 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=onb}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
