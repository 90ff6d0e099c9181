genbq_ota block testbench

.param ibias_ua=1
.param cload_light=0.1p
.param cload_heavy=5p
.param cload_step=3.6p

* BENCH SUPPLIES
* The OTA supply of each instance has its own source, so its current excludes the bias current.
Vbench vbench 0 {vdd}
Vmid mid 0 0.9
Vac drive 0 dc 0.9 ac 1

* LIGHT LOAD, UNITY FEEDBACK
* A 1 TH inductor closes the loop at DC only, so the ac run sees the open loop.
Vddl vddl 0 {vdd}
Ibiasl vbench ibiasl {ibias_ua*1u}
Rinpl mid inpl 1k
Xlight vddl 0 inpl innl outl ibiasl vbench genbq_ota
Lfbl outl innl 1T
Cacl innl drive 1
Cloadl outl 0 {cload_light}

* HEAVY LOAD
Vddh vddh 0 {vdd}
Ibiash vbench ibiash {ibias_ua*1u}
Rinph mid inph 1k
Xheavy vddh 0 inph innh outh ibiash vbench genbq_ota
Lfbh outh innh 1T
Cach innh drive 1
Cloadh outh 0 {cload_heavy}

* OUTPUT SWING EDGES
* A bench source in the DC feedback path holds the output 0.3 V off mid-rail with inn at vmid.
Vddlo vddlo 0 {vdd}
Ibiaslo vbench ibiaslo {ibias_ua*1u}
Rinplo mid inplo 1k
Xlow vddlo 0 inplo innlo outlo ibiaslo vbench genbq_ota
Vshiftlo outlo shiftlo -0.3
Lfblo shiftlo innlo 1T
Caclo innlo drive 1
Cloadlo outlo 0 {cload_heavy}

Vddhi vddhi 0 {vdd}
Ibiashi vbench ibiashi {ibias_ua*1u}
Rinphi mid inphi 1k
Xhigh vddhi 0 inphi innhi outhi ibiashi vbench genbq_ota
Vshifthi outhi shifthi 0.3
Lfbhi shifthi innhi 1T
Cachi innhi drive 1
Cloadhi outhi 0 {cload_heavy}

* STEP RESPONSE AT BETA 0.3
* A 0.125 V step through 4.8 pF into the 2 pF integrating capacitor moves the output by 0.3 V.
* With the 1.4 pF that the two capacitors put in series, the output sees 5 pF in all.
* A 1 Tohm resistor gives inn its DC point and leaks under 1e-5 of the step within the window.
Vdds vdds 0 {vdd}
Ibiass vbench ibiass {ibias_ua*1u}
Rinps mid inps 1k
Xstep vdds 0 inps inns outs ibiass vbench genbq_ota
Vstep step 0 pwl(0 0.9 1u 0.9 1.01u 0.775 21u 0.775 21.01u 0.9)
Csample step inns 4.8p
Cint inns outs 2p
Rdc inns outs 1T
Cloads outs 0 {cload_step}

* POWER-DOWN
* The reference current keeps flowing here, to show that the clamps alone hold the OTA off.
Vddo vddo 0 {vdd}
Ibiaso vbench ibiaso {ibias_ua*1u}
Rinpo mid inpo 1k
Xoff vddo 0 inpo outo outo ibiaso 0 genbq_ota
* out is tied to inn as by the reset switch. That node floats in the filter, and the 1 Mohm only gives it a DC point.
Rreseto outo mid 1Meg

.control
set num_threads=1
save v(outs) v(outl) v(innl) v(inpl) v(outh) v(innh) v(outlo) v(innlo) v(outhi) v(innhi) i(vddl) i(vddo)

* SUPPLY CURRENT
tran 10n 41u
meas tran idd_avg avg i(vddl) from=30u to=40u
meas tran off_avg avg i(vddo) from=30u to=40u
let idd_ua = -idd_avg*1e6
let off_na = -off_avg*1e9
echo "idd_ua = $&idd_ua"
echo "off_na = $&off_na"

* SETTLING TO 0.1 PERCENT
meas tran out_rise find v(outs) at=20.9u
meas tran out_fall find v(outs) at=40.9u
let error_rise = abs(v(outs) - out_rise)*(time lt 20.95u)
let error_fall = abs(v(outs) - out_fall)*(time gt 21u)
meas tran end_rise when error_rise=0.3m cross=last
meas tran end_fall when error_fall=0.3m cross=last
let settle_rise_us = (end_rise - 1u)*1e6
let settle_fall_us = (end_fall - 21u)*1e6
let settle_us = (settle_rise_us + settle_fall_us + abs(settle_rise_us - settle_fall_us)) / 2
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "settle_us = $&settle_us"

* OFFSET AND OPERATING POINT
op
let offset_mv = (v(outl) - v(inpl))*1e3
let out_low_v = v(outlo)
let out_high_v = v(outhi)
echo "offset_mv = $&offset_mv"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"

* LOOP GAIN
* The heavy case is the integrating phase, with beta = 0.3.
ac dec 40 1 1g
let loop_light = -v(outl)/v(innl)
let loop_heavy = -0.3*v(outh)/v(innh)
let loop_low = -v(outlo)/v(innlo)
let loop_high = -v(outhi)/v(innhi)
let mag_light = db(loop_light)
let mag_heavy = db(loop_heavy)
let phase_light = 180/pi*cph(loop_light)
let phase_heavy = 180/pi*cph(loop_heavy)
let mag_low = db(loop_low)
let mag_high = db(loop_high)

meas ac gain_db find mag_light at=1
meas ac gain_low_db find mag_low at=1
meas ac gain_high_db find mag_high at=1
meas ac ugf_light when mag_light=0 fall=1
meas ac ugf_heavy when mag_heavy=0 fall=1
meas ac phase_at_light find phase_light at=ugf_light
meas ac phase_at_heavy find phase_heavy at=ugf_heavy

let pm_light_deg = 180 + phase_at_light
let pm_heavy_deg = 180 + phase_at_heavy
let ugf_light_mhz = ugf_light/1e6
let ugf_heavy_khz = ugf_heavy/1e3
echo "pm_light_deg = $&pm_light_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "ugf_light_mhz = $&ugf_light_mhz"
echo "ugf_heavy_khz = $&ugf_heavy_khz"
rusage time
.endc

.end
