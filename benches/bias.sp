genbq bias: en stepped with vdd at its value; both output currents into their OTAs until settled
.include ../build/xschem/genbq_tg.spice

* MAIN COPY: EN STEP AT 10 US
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_drive en 1k
vmidref vmid_drive 0 0.9
rmid vmid_drive vmid 1k
xmain vdd 0 en vmid ibias1 ibias2 ok genbq_bias
cwok ok 0 5f
vi1 ibias1 load1 0
vi2 ibias2 load2 0
xota1 vdd 0 vmid out1 out1 load1 en genbq_ota
xota2 vdd 0 vmid out2 out2 load2 en genbq_ota

* SUPPLY RAMP OF 100 US WITH EN TIED TO VDD
vramp vdd_ramp 0 pwl(0 0 100u {vdd})
xramp vdd_ramp 0 vdd_ramp vmid ramp1 ramp2 ok_ramp genbq_bias
cwok_ramp ok_ramp 0 5f
vr1 ramp1 ramp_load1 0
vr2 ramp2 ramp_load2 0
xota_r1 vdd_ramp 0 vmid out_r1 out_r1 ramp_load1 vdd_ramp genbq_ota
xota_r2 vdd_ramp 0 vmid out_r2 out_r2 ramp_load2 vdd_ramp genbq_ota

* EN HIGH BEFORE VDD RAMPS
vlate vdd_late 0 pwl(0 0 10u 0 110u {vdd})
ven_first en_first_drive 0 {vdd}
ren_first en_first_drive en_first 1k
xlate vdd_late 0 en_first vmid late1 late2 ok_late genbq_bias
cwok_late ok_late 0 5f
vl1 late1 late_load1 0
vl2 late2 late_load2 0
xota_l1 vdd_late 0 vmid out_l1 out_l1 late_load1 en_first genbq_ota
xota_l2 vdd_late 0 vmid out_l2 out_l2 late_load2 en_first genbq_ota

* NO VMID: OK MUST STAY LOW
vdd_nomid vdd_nomid 0 {vdd}
rmid_nomid vmid_zero 0 1k
xnomid vdd_nomid 0 en vmid_zero nomid1 nomid2 ok_nomid genbq_bias
cwok_nomid ok_nomid 0 5f
xota_n1 vdd_nomid 0 vmid_zero out_n1 out_n1 nomid1 en genbq_ota
xota_n2 vdd_nomid 0 vmid_zero out_n2 out_n2 nomid2 en genbq_ota

* VMID RAMPED UP AND BACK DOWN: THE DETECTOR'S TWO THRESHOLDS
vsweep vmid_sweep_drive 0 pwl(0 0 20u 0 100u 0.9 110u 0.9 190u 0)
rsweep vmid_sweep_drive vmid_sweep 1k
xsweep vdd 0 en vmid_sweep sweep1 sweep2 ok_sweep genbq_bias
cwok_sweep ok_sweep 0 5f
xota_s1 vdd 0 vmid_sweep out_s1 out_s1 sweep1 en genbq_ota
xota_s2 vdd 0 vmid_sweep out_s2 out_s2 sweep2 en genbq_ota

* Steps held to 20 ns so that the last entry into the band is resolved.
.tran 10n 200u 0 20n
.control
set wr_singlescale
set wr_vecnames
save i(vsupply) i(vi1) i(vi2) i(vr1) i(vr2) i(vl1) i(vl2) v(en) v(ok) v(ok_nomid) v(vmid_sweep) v(ok_sweep)
run
rusage time
let i1 = i(vi1)
let i2 = i(vi2)
let ramp1 = i(vr1)
let ramp2 = i(vr2)
let late1 = i(vl1)
let late2 = i(vl2)
wrdata bias.data en ok ok_nomid i1 i2 ramp1 ramp2 late1 late2 vmid_sweep ok_sweep
.endc
.end
