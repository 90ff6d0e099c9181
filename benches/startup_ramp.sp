genbq startup_ramp: en tied high while vdd ramps from zero; vmid present from the start or applied late
.include ../netlist/genbq.spice
.include trim_codes.spice
.param ramp_us=1 vmid_us=0
.param tstop={4m + max(ramp_us, vmid_us)*1u}

* SUPPLY RAMP, MID-RAIL AND CLOCK
vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vmidref midref 0 pwl(0 0 {vmid_us*1u} 0 {vmid_us*1u + 10u} 0.9)
rmid midref vmid 1k
.include ../build/benches/clock.spice
rclk clksource clk 100
ren vdd en 100
rsource midref vin 10k

* DEVICE AND NEXT STAGE
xdut vdd 0 vmid vin vout clk en f0_trim3 f0_trim2 f0_trim1 f0_trim0 q_trim3 q_trim2 q_trim1 q_trim0 genbq
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

* Steps capped at 0.25 us: with longer steps and the solver's default tolerances, a flop of the
* sequencer now and then settled in its other state between clock edges.
.tran 0.25u {tstop}
.control
set wr_singlescale
set wr_vecnames
save vdd vmid vout xdut.p1 xdut.rst
run
rusage time
let supply = v(vdd)
let mid = v(vmid)
let p1 = v(xdut.p1)
let rst = v(xdut.rst)
wrdata startup_ramp.data supply mid vout p1 rst
.endc
.end
