genbq core_tone: the core alone on bench phases, 20 mV peak at 3.4 kHz, sampled at the end of p1
.include trim_codes.spice
* Where genbq_bias is a listed cell, signoff drops this copy and supplies its own.
.include ../build/xschem/genbq_bias.spice
.param tone_stop=4.11764705882m

* SUPPLY, MID-RAIL AND BIAS
vsupply vdd 0 {vdd}
vmidref midref 0 0.9
rmid midref vmid 1k
ven ensource 0 pwl(0 0 20u 0 20.01u {vdd})
ren ensource en 100
xbias vdd 0 en vmid ibias1 ibias2 ok genbq_bias
cwok ok 0 5f

* PHASES AND RESET
* The reset falls on the fourth rising clock edge, 160 ns before p1 starts, as the sequencer's does.
.include ../build/benches/phases.spice
vrst rstsource 0 pwl(0 {vdd} 250u {vdd} 250.01u 0)
rrst rstsource rst 100
vrstb rstbsource 0 pwl(0 0 250u 0 250.01u {vdd})
rrstb rstbsource rstb 100

* TONE: A SECOND SOURCE IN ANTIPHASE FROM TONE_STOP ENDS IT AFTER WHOLE CYCLES
vtone src tonestop sin(0 20m 3400 0 0 0)
vtonestop tonestop midref sin(0 20m 3400 {tone_stop} 0 180)
rsource src vin 10k

* CORE AND NEXT STAGE
xcore vdd 0 vmid vin vout p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb en ibias1 ibias2
+ f0_trim3 f0_trim2 f0_trim1 f0_trim0 q_trim3 q_trim2 q_trim1 q_trim0 genbq_core
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

.control
set wr_singlescale
set wr_vecnames
save src vout p1 rst
tran 0.25u 5m 0 1u
rusage time
wrdata core_tone.data src vout p1 rst
.endc
.end
