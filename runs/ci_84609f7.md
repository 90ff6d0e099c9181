# CI run of 84609f7

Run on a clean clone of commit 84609f7 with an empty HOME, by `.ci/run`, on 2026-12-25 on this machine
(8 cores, `signoff run -j 8`). Verdict: SIGNOFF OPEN; 17 of 23 rows met, the six others are the
pending rows of the model and the logic. The planted bias fault was caught. Wall time of the
whole run: 2065 s (34.4 min), of which signoff's spec check took 2033 s. Every figure is from the
schematic (no layout is drawn yet), at trim codes 8/8.

## Figures

The table below is signoff's spec/table.md of that run, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim, 20 mV peak input at 3.4 kHz | at least 3332, at most 3468 | 3398.5 | Hz | slow_cold sample 4 | 3398.5 | 3400.7 | met on the schematic |
| Quality factor after trim | at least 4.5, at most 5.5 | 5.0874 |  | fast_hot sample 5 | 4.9564 | 5.0874 | met on the schematic |
| Peak gain after trim | at least 19, at most 21 | 20.236 | dB | fast_hot sample 5 | 19.967 | 20.236 | met on the schematic |
| Enable to output within 2 mV of its operating point, sampled at the end of the hold phase, no input | at most 2.5 | 0.88636 | ms | slow_cold sample 1 | 0.19881 | 0.88636 | met on the schematic |
| Supply power while enabled, clock running | at most 30 | 18.527 | uW | tt | 18.527 | 18.527 | met on the schematic |
| Supply current while disabled, clock stopped low and high, at 85 C | at most 100 | 1.5307 | nA | fast_hot clk_stop=1 temp=85 | 0.44159 | 1.5307 | met on the schematic |
| THD at 200 mV peak output | at most -60 | -81.651 | dBc | tt | -81.651 | -81.651 | met on the schematic (stretch) |
| The 3.4 kHz tone passes at least 12 dB above a 1.6 kHz tone of equal amplitude | at least 12 | 19.095 | dB | tt | 19.095 | 19.095 | met on the schematic |
| Tone selection at every corner, trim codes held | at least 12 | 18.982 | dB | slow_cold | 18.982 | 19.203 | met on the schematic |
| Phase margin of the first integrator's OTA loop, worst phase, with its real load | at least 60 | 74.155 | deg | fast_hot | 74.155 | 76.385 | met on the schematic |
| Phase margin of the second integrator's OTA loop, worst phase, with its real load | at least 60 | 86.159 | deg | fast_hot | 86.159 | 93.515 | met on the schematic |
| Beta-multiplier bias from enable to within 5% of its final current | at most 50 | 1.2355 | us | slow_cold | 0.44478 | 1.2355 | met on the schematic |
| Model f0 against the transistors' f0 at the same corner, trim codes held | at least -1, at most 1 |  | % |  |  |  | not measured |
| Sequencer RTL: self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer RTL: unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the kit's OpenROAD flow: routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| en tied high while vdd ramps in 1 us and in 1 ms, vmid present from the start; settle counted from vdd at its value | at most 2.5 | 0.91633 | ms | tt ramp_us=1000 vmid_us=0 | 0.021416 | 0.91633 | met on the schematic |
| en tied high, vdd up at once and vmid applied 1 ms later; settle counted from vmid at its value | at most 2.5 | 0.02147 | ms | slow_cold ramp_us=1 vmid_us=1000 | 0.021416 | 0.02147 | met on the schematic |
| Each OTA output of the loop bench within 20 mV of vmid at its DC point | at most 20 | 2.8375 | mV | fast_hot | 0.034797 | 2.8375 | met on the schematic |
| Bias outputs start when vdd ramps in 100 us with en tied to vdd (1 = both above 0.5 uA) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Bias outputs start when en is high before vdd ramps (1 = both above 0.5 uA) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| ok stays low while vmid is absent, so the integrators stay in reset | at most 0.15 | 0.00077791 | V | fast_hot | 0.00039812 | 0.00077791 | met on the schematic |

## CPU time of each ngspice run

Written by scripts/run_times.py from each run's log (ngspice's total analysis time).

| Bench | Point | CPU s |
|---|---|---|
| bias | fast_hot | 22.4 |
| bias | slow_cold | 19.3 |
| bias | tt | 20.7 |
| bias | fast_hot | 31.4 |
| bias | slow_cold | 30.3 |
| bias | tt | 27.7 |
| leakage | fast_hot_clk_stop_0_temp_85 | 152.0 |
| leakage | fast_hot_clk_stop_1_temp_85 | 156.1 |
| leakage | slow_cold_clk_stop_0_temp_85 | 157.7 |
| leakage | slow_cold_clk_stop_1_temp_85 | 157.0 |
| leakage | tt_clk_stop_0_temp_85 | 155.3 |
| leakage | tt_clk_stop_1_temp_85 | 153.3 |
| loop | fast_hot | 2.4 |
| loop | slow_cold | 5.5 |
| loop | tt | 3.5 |
| power | tt | 209.2 |
| select | fast_hot | 507.0 |
| select | slow_cold | 542.2 |
| select | tt | 526.2 |
| startup | fast_hot_sample_1 | 263.0 |
| startup | fast_hot_sample_2 | 277.7 |
| startup | fast_hot_sample_3 | 283.9 |
| startup | fast_hot_sample_4 | 266.3 |
| startup | fast_hot_sample_5 | 282.8 |
| startup | slow_cold_sample_1 | 292.3 |
| startup | slow_cold_sample_2 | 294.9 |
| startup | slow_cold_sample_3 | 294.5 |
| startup | slow_cold_sample_4 | 286.4 |
| startup | slow_cold_sample_5 | 279.3 |
| startup | tt_sample_1 | 297.0 |
| startup | tt_sample_2 | 301.2 |
| startup | tt_sample_3 | 290.7 |
| startup | tt_sample_4 | 292.7 |
| startup | tt_sample_5 | 293.4 |
| startup_ramp | fast_hot_ramp_us_1000_vmid_us_0 | 270.6 |
| startup_ramp | fast_hot_ramp_us_1_vmid_us_0 | 232.4 |
| startup_ramp | fast_hot_ramp_us_1_vmid_us_1000 | 253.4 |
| startup_ramp | slow_cold_ramp_us_1000_vmid_us_0 | 318.7 |
| startup_ramp | slow_cold_ramp_us_1_vmid_us_0 | 287.0 |
| startup_ramp | slow_cold_ramp_us_1_vmid_us_1000 | 292.6 |
| startup_ramp | tt_ramp_us_1000_vmid_us_0 | 280.6 |
| startup_ramp | tt_ramp_us_1_vmid_us_0 | 221.9 |
| startup_ramp | tt_ramp_us_1_vmid_us_1000 | 255.6 |
| tone | fast_hot_sample_1 | 405.2 |
| tone | fast_hot_sample_2 | 404.9 |
| tone | fast_hot_sample_3 | 399.0 |
| tone | fast_hot_sample_4 | 403.8 |
| tone | fast_hot_sample_5 | 414.7 |
| tone | slow_cold_sample_1 | 333.2 |
| tone | slow_cold_sample_2 | 311.1 |
| tone | slow_cold_sample_3 | 321.5 |
| tone | slow_cold_sample_4 | 416.0 |
| tone | slow_cold_sample_5 | 397.9 |
| tone | tt | 330.6 |
| tone | tt_sample_1 | 294.8 |
| tone | tt_sample_2 | 306.9 |
| tone | tt_sample_3 | 319.7 |
| tone | tt_sample_4 | 319.3 |
| tone | tt_sample_5 | 327.2 |

59 runs, 15294 CPU s in all; 0 without a time; 8 cores here.

## Time

The runs took 15294 CPU s in all: tone 5706 s (16 runs, 357 s each), startup 4296 s (15),
startup_ramp 2413 s (9), select 1575 s (3, 525 s each), leakage 931 s (6), power 209 s, bias
152 s (6, the planted fault's three included) and loop 11 s (3). The wall time of 34.4 min on
8 cores is over the aim of 30 min, and 2 cores would need about 2 hours against the aim of
100 min. The tighter solver tolerances that hold the sequencer's flops cost about 1.5 times.
