genbq_tg on-resistance over the signal range, switch closed
.include ../build/xschem/genbq_tg.spice

* SWITCH CLOSED
vvdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
xdut a b on onb vdd 0 genbq_tg

* A 1 mV DROP ACROSS THE SWITCH AT EACH SIGNAL LEVEL
vsignal a 0 0.9
vdrop a b 1m

.control
set num_threads=1
dc vsignal 0.6 1.2 0.01
* The drop's source carries the switch current from b back to a, so its current is negative.
let ron_kohm = -1m / i(vdrop) / 1e3
meas dc ron_max_kohm max ron_kohm > /dev/null
meas dc ron_min_kohm min ron_kohm > /dev/null
meas dc ron_mid_kohm find ron_kohm at=0.9 > /dev/null
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
rusage time
.endc
.end
