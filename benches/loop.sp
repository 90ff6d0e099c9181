genbq loop: each integrator's OTA loop in both phases, broken at the OTA output by a double-injection probe
.include ../netlist/genbq_caps.spice
.include ../build/xschem/genbq_tg.spice
* Where genbq_bias is a listed cell, signoff drops this copy and supplies its own.
.include ../build/xschem/genbq_bias.spice
.include trim_codes.spice
.include ../build/benches/loop_loads.spice

* SUPPLY, MID-RAIL, BIAS
vsupply vdd 0 {vdd}
vmidref midref 0 0.9
rmid midref vmid 1k
ven en 0 {vdd}
xbiasa vdd 0 en vmid ia1 ia2 oka genbq_bias
xbiasb vdd 0 en vmid ib1 ib2 okb genbq_bias
cwoka oka 0 5f
cwokb okb 0 5f

* The integrators below repeat the switches and capacitors of genbq_core with each switch
* held in one phase (on = vdd vss, off = vss vdd) and the trim switches driven by the codes
* that every bench holds, through copies of the core's trim inverters.
* Wiring loads and each capacitor's fringe between its plates are those of the extracted
* genbq_core (build/benches/loop_loads.spice).
* A bench-only 1 GOhm across each integrating capacitor sets the DC point (a pole near 80 Hz);
* it is no part of the IP. At 10 GOhm, picoamps of junction and gmin current moved the point
* by up to 57 mV at the extreme corners.
* Nodes that the other integrator drives (its output or its virtual ground) sit at vmid here.

* INTEGRATOR 1, INTEGRATING PHASE P1: C4 FROM VOUT INTO VG1, C5 SAMPLING V1
.subckt int1_p1 vdd vss vmid ibias en out v1 f0_trim3 f0_trim2 f0_trim1 f0_trim0 f0b3 f0b2 f0b1 f0b0
xota vdd vss vmid vg out ibias en genbq_ota
xca vg v1 genbq_cint
rdc vg v1 1g
xrst vg v1 vss vdd vdd vss genbq_tg
xc4 c4r c4l genbq_c4
xs4a c4l vmid vdd vss vdd vss genbq_tg
xs4b c4l vmid vss vdd vdd vss genbq_tg
xs4c c4r vg vdd vss vdd vss genbq_tg
xs4d c4r vmid vss vdd vdd vss genbq_tg
xc4t3 c4t3 c4l genbq_c4_bit3
xf0on3 c4t3 c4r f0_trim3 f0b3 vdd vss genbq_tg
xf0off3 c4t3 vmid f0b3 f0_trim3 vdd vss genbq_tg
xc4t2 c4t2 c4l genbq_c4_bit2
xf0on2 c4t2 c4r f0_trim2 f0b2 vdd vss genbq_tg
xf0off2 c4t2 vmid f0b2 f0_trim2 vdd vss genbq_tg
xc4t1 c4t1 c4l genbq_c4_bit1
xf0on1 c4t1 c4r f0_trim1 f0b1 vdd vss genbq_tg
xf0off1 c4t1 vmid f0b1 f0_trim1 vdd vss genbq_tg
xc4t0 c4t0 c4l genbq_c4_bit0
xf0on0 c4t0 c4r f0_trim0 f0b0 vdd vss genbq_tg
xf0off0 c4t0 vmid f0b0 f0_trim0 vdd vss genbq_tg
xc5 c5r c5l genbq_c5
xs5a c5l v1 vdd vss vdd vss genbq_tg
xs5b c5l vmid vss vdd vdd vss genbq_tg
xs5c c5r vmid vdd vss vdd vss genbq_tg
xs5d c5r vmid vss vdd vdd vss genbq_tg
cwv1 v1 vss {load_v1}
cwvg vg vss {load_vg1}
cwc4l c4l vss {load_c4l}
cwc4r c4r vss {load_c4r}
cwc5l c5l vss {load_c5l}
cwc5r c5r vss {load_c5r}
cwc4t0 c4t0 vss {load_c4t0}
cwc4t1 c4t1 vss {load_c4t1}
cwc4t2 c4t2 vss {load_c4t2}
cwc4t3 c4t3 vss {load_c4t3}
cfvgv1 vg v1 {fringe_vg1_v1}
cfc4rc4l c4r c4l {fringe_c4r_c4l}
cfc5rc5l c5r c5l {fringe_c5r_c5l}
cfc4t0c4l c4t0 c4l {fringe_c4t0_c4l}
cfc4t1c4l c4t1 c4l {fringe_c4t1_c4l}
cfc4t2c4l c4t2 c4l {fringe_c4t2_c4l}
cfc4t3c4l c4t3 c4l {fringe_c4t3_c4l}
.ends

* INTEGRATOR 1, PHASE P2: ONLY CA AROUND THE OTA
.subckt int1_p2 vdd vss vmid ibias en out v1
xota vdd vss vmid vg out ibias en genbq_ota
xca vg v1 genbq_cint
rdc vg v1 1g
xrst vg v1 vss vdd vdd vss genbq_tg
xc4 c4r c4l genbq_c4
xs4a c4l vmid vss vdd vdd vss genbq_tg
xs4b c4l vmid vdd vss vdd vss genbq_tg
xs4c c4r vg vss vdd vdd vss genbq_tg
xs4d c4r vmid vdd vss vdd vss genbq_tg
xc5 c5r c5l genbq_c5
xs5a c5l v1 vss vdd vdd vss genbq_tg
xs5b c5l vmid vdd vss vdd vss genbq_tg
xs5c c5r vmid vss vdd vdd vss genbq_tg
xs5d c5r vmid vdd vss vdd vss genbq_tg
cwv1 v1 vss {load_v1}
cwvg vg vss {load_vg1}
cwc4l c4l vss {load_c4l}
cwc4r c4r vss {load_c4r}
cwc5l c5l vss {load_c5l}
cwc5r c5r vss {load_c5r}
cfvgv1 vg v1 {fringe_vg1_v1}
cfc4rc4l c4r c4l {fringe_c4r_c4l}
cfc5rc5l c5r c5l {fringe_c5r_c5l}
.ends

* INTEGRATOR 2, INTEGRATING PHASE P2: C5, C3 AND C6 INTO VG2
.subckt int2_p2 vdd vss vmid vin ibias en out vout q_trim3 q_trim2 q_trim1 q_trim0 qb3 qb2 qb1 qb0
xota vdd vss vmid vg out ibias en genbq_ota
xcb vg vout genbq_cint
rdc vg vout 1g
xrst vg vout vss vdd vdd vss genbq_tg
xc5 c5r c5l genbq_c5
xs5a c5l vmid vss vdd vdd vss genbq_tg
xs5b c5l vmid vdd vss vdd vss genbq_tg
xs5c c5r vmid vss vdd vdd vss genbq_tg
xs5d c5r vg vdd vss vdd vss genbq_tg
xc3 c3r c3l genbq_c3
xs3a c3l vin vss vdd vdd vss genbq_tg
xs3b c3l vmid vdd vss vdd vss genbq_tg
xs3c c3r vmid vss vdd vdd vss genbq_tg
xs3d c3r vg vdd vss vdd vss genbq_tg
xc6 c6r c6l genbq_c6
xs6a c6l vout vdd vss vdd vss genbq_tg
xs6b c6l vmid vss vdd vdd vss genbq_tg
xs6c c6r vg vdd vss vdd vss genbq_tg
xs6d c6r vmid vss vdd vdd vss genbq_tg
xc6t3 c6t3 c6l genbq_c6_bit3
xqon3 c6t3 c6r q_trim3 qb3 vdd vss genbq_tg
xqoff3 c6t3 vmid qb3 q_trim3 vdd vss genbq_tg
xc6t2 c6t2 c6l genbq_c6_bit2
xqon2 c6t2 c6r q_trim2 qb2 vdd vss genbq_tg
xqoff2 c6t2 vmid qb2 q_trim2 vdd vss genbq_tg
xc6t1 c6t1 c6l genbq_c6_bit1
xqon1 c6t1 c6r q_trim1 qb1 vdd vss genbq_tg
xqoff1 c6t1 vmid qb1 q_trim1 vdd vss genbq_tg
xc6t0 c6t0 c6l genbq_c6_bit0
xqon0 c6t0 c6r q_trim0 qb0 vdd vss genbq_tg
xqoff0 c6t0 vmid qb0 q_trim0 vdd vss genbq_tg
xc4 c4r c4l genbq_c4
xs4a c4l vout vss vdd vdd vss genbq_tg
xs4b c4l vmid vdd vss vdd vss genbq_tg
xs4d c4r vmid vdd vss vdd vss genbq_tg
xnext vout vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
cwvout vout vss {load_vout}
cwvg vg vss {load_vg2}
cwc5l c5l vss {load_c5l}
cwc5r c5r vss {load_c5r}
cwc3l c3l vss {load_c3l}
cwc3r c3r vss {load_c3r}
cwc6l c6l vss {load_c6l}
cwc6r c6r vss {load_c6r}
cwc4l c4l vss {load_c4l}
cwc6t0 c6t0 vss {load_c6t0}
cwc6t1 c6t1 vss {load_c6t1}
cwc6t2 c6t2 vss {load_c6t2}
cwc6t3 c6t3 vss {load_c6t3}
cfvgvout vg vout {fringe_vg2_vout}
cfc5rc5l c5r c5l {fringe_c5r_c5l}
cfc3rc3l c3r c3l {fringe_c3r_c3l}
cfc6rc6l c6r c6l {fringe_c6r_c6l}
cfc4rc4l c4r c4l {fringe_c4r_c4l}
cfc6t0c6l c6t0 c6l {fringe_c6t0_c6l}
cfc6t1c6l c6t1 c6l {fringe_c6t1_c6l}
cfc6t2c6l c6t2 c6l {fringe_c6t2_c6l}
cfc6t3c6l c6t3 c6l {fringe_c6t3_c6l}
.ends

* INTEGRATOR 2, PHASE P1: ONLY CB AROUND THE OTA, C4 AND THE NEXT STAGE ON VOUT
.subckt int2_p1 vdd vss vmid vin ibias en out vout f0_trim3 f0_trim2 f0_trim1 f0_trim0 f0b3 f0b2 f0b1 f0b0
xota vdd vss vmid vg out ibias en genbq_ota
xcb vg vout genbq_cint
rdc vg vout 1g
xrst vg vout vss vdd vdd vss genbq_tg
xc5 c5r c5l genbq_c5
xs5a c5l vmid vdd vss vdd vss genbq_tg
xs5c c5r vmid vdd vss vdd vss genbq_tg
xs5d c5r vg vss vdd vdd vss genbq_tg
xc3 c3r c3l genbq_c3
xs3a c3l vin vdd vss vdd vss genbq_tg
xs3c c3r vmid vdd vss vdd vss genbq_tg
xs3d c3r vg vss vdd vdd vss genbq_tg
xc6 c6r c6l genbq_c6
xs6a c6l vout vss vdd vdd vss genbq_tg
xs6b c6l vmid vdd vss vdd vss genbq_tg
xs6c c6r vg vss vdd vdd vss genbq_tg
xs6d c6r vmid vdd vss vdd vss genbq_tg
xc4 c4r c4l genbq_c4
xs4a c4l vout vdd vss vdd vss genbq_tg
xs4b c4l vmid vss vdd vdd vss genbq_tg
xs4c c4r vmid vdd vss vdd vss genbq_tg
xc4t3 c4t3 c4l genbq_c4_bit3
xf0on3 c4t3 c4r f0_trim3 f0b3 vdd vss genbq_tg
xf0off3 c4t3 vmid f0b3 f0_trim3 vdd vss genbq_tg
xc4t2 c4t2 c4l genbq_c4_bit2
xf0on2 c4t2 c4r f0_trim2 f0b2 vdd vss genbq_tg
xf0off2 c4t2 vmid f0b2 f0_trim2 vdd vss genbq_tg
xc4t1 c4t1 c4l genbq_c4_bit1
xf0on1 c4t1 c4r f0_trim1 f0b1 vdd vss genbq_tg
xf0off1 c4t1 vmid f0b1 f0_trim1 vdd vss genbq_tg
xc4t0 c4t0 c4l genbq_c4_bit0
xf0on0 c4t0 c4r f0_trim0 f0b0 vdd vss genbq_tg
xf0off0 c4t0 vmid f0b0 f0_trim0 vdd vss genbq_tg
xnext vout vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
cwvout vout vss {load_vout}
cwvg vg vss {load_vg2}
cwc5l c5l vss {load_c5l}
cwc5r c5r vss {load_c5r}
cwc3l c3l vss {load_c3l}
cwc3r c3r vss {load_c3r}
cwc6l c6l vss {load_c6l}
cwc6r c6r vss {load_c6r}
cwc4l c4l vss {load_c4l}
cwc4r c4r vss {load_c4r}
cwc4t0 c4t0 vss {load_c4t0}
cwc4t1 c4t1 vss {load_c4t1}
cwc4t2 c4t2 vss {load_c4t2}
cwc4t3 c4t3 vss {load_c4t3}
cfvgvout vg vout {fringe_vg2_vout}
cfc5rc5l c5r c5l {fringe_c5r_c5l}
cfc3rc3l c3r c3l {fringe_c3r_c3l}
cfc6rc6l c6r c6l {fringe_c6r_c6l}
cfc4rc4l c4r c4l {fringe_c4r_c4l}
cfc4t0c4l c4t0 c4l {fringe_c4t0_c4l}
cfc4t1c4l c4t1 c4l {fringe_c4t1_c4l}
cfc4t2c4l c4t2 c4l {fringe_c4t2_c4l}
cfc4t3c4l c4t3 c4l {fringe_c4t3_c4l}
.ends

* THE FOUR LOOPS, EACH WITH ITS PROBE: V FROM THE OTA OUTPUT (A) TO THE LOAD (B), I INTO B
rsource midref vin 10k
x11 vdd 0 vmid ia1 en a11 b11 f0_trim3 f0_trim2 f0_trim1 f0_trim0 f0b3 f0b2 f0b1 f0b0 int1_p1
x12 vdd 0 vmid ib1 en a12 b12 int1_p2
x22 vdd 0 vmid vin ia2 en a22 b22 q_trim3 q_trim2 q_trim1 q_trim0 qb3 qb2 qb1 qb0 int2_p2
x21 vdd 0 vmid vin ib2 en a21 b21 f0_trim3 f0_trim2 f0_trim1 f0_trim0 f0b3 f0b2 f0b1 f0b0 int2_p1

* TRIM INVERTERS, AS IN GENBQ_CORE
xmf0n3 f0b3 f0_trim3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0p3 f0b3 f0_trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0n2 f0b2 f0_trim2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0p2 f0b2 f0_trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0n1 f0b1 f0_trim1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0p1 f0b1 f0_trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0n0 f0b0 f0_trim0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmf0p0 f0b0 f0_trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqn3 qb3 q_trim3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqp3 qb3 q_trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqn2 qb2 q_trim2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqp2 qb2 q_trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqn1 qb1 q_trim1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqp1 qb1 q_trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqn0 qb0 q_trim0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmqp0 qb0 q_trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
vt11 b11 a11 dc 0 ac 1
it11 0 b11 dc 0 ac 0
vt12 b12 a12 dc 0 ac 1
it12 0 b12 dc 0 ac 0
vt22 b22 a22 dc 0 ac 1
it22 0 b22 dc 0 ac 0
vt21 b21 a21 dc 0 ac 1
it21 0 b21 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let op11_mv = 1000*(v(a11) - v(vmid))
let op12_mv = 1000*(v(a12) - v(vmid))
let op22_mv = 1000*(v(a22) - v(vmid))
let op21_mv = 1000*(v(a21) - v(vmid))
print op11_mv op12_mv op22_mv op21_mv
echo "$&op11_mv $&op12_mv $&op22_mv $&op21_mv" > loop_point.data
ac dec 40 10 1g
wrdata loop_voltage.data v(a11) v(b11) v(a12) v(b12) v(a22) v(b22) v(a21) v(b21)
alter @vt11[acmag]=0
alter @vt12[acmag]=0
alter @vt22[acmag]=0
alter @vt21[acmag]=0
alter @it11[acmag]=1
alter @it12[acmag]=1
alter @it22[acmag]=1
alter @it21[acmag]=1
ac dec 40 10 1g
wrdata loop_current.data i(vt11) i(vt12) i(vt22) i(vt21)
rusage time
.endc
.end
