genbq leakage: a short listen window, then en low and the clock stopped low or high (clk_stop)
.include ../netlist/genbq.spice
.include trim_codes.spice
.param clk_stop=0
.param held_level={clk_stop}
.param stop_time={0.5m + 15u + 31.25u*(1 - held_level)}

* SUPPLY, MID-RAIL AND CLOCK
vsupply vdd 0 {vdd}
vmidref midref 0 0.9
rmid midref vmid 1k
.include ../build/benches/clock_listen.spice
* The clock is handed over to a constant while it already sits at that level, so no edge is cut.
bclk clkheld 0 v = time < stop_time ? v(clksource) : held_level*vdd
rclk clkheld clk 100
ven ensource 0 pwl(0 0 20u 0 20.01u {vdd} 0.45m {vdd} 0.45001m 0)
ren ensource en 100
rsource midref vin 10k

* DEVICE AND NEXT STAGE
xdut vdd 0 vmid vin vout clk en f0_trim3 f0_trim2 f0_trim1 f0_trim0 q_trim3 q_trim2 q_trim1 q_trim0 genbq
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

* Floating nodes of the disabled core drift for about 30 ms (1.51 nA at 3 ms, 1.58 nA from
* 30 ms to 300 ms at fast_hot), so the current is averaged from 50 to 60 ms.
.tran 100u 60m
.control
save vsupply#branch
run
rusage time
meas tran supply_current avg i(vsupply) from=50m to=60m
let off_na = -supply_current*1e9
echo "off_na = $&off_na"
.endc
.end
