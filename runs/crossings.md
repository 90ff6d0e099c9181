# Crossings run

Each block's shortest bench, and the start-up bench for the whole circuit, at the corners that
the specification's ranges allow beyond its three: slow and cold at the high supply, fast and
hot at the low supply, and the passives against the transistors (ss with res and cap low, ff
with res and cap high). Run by `make crossings JOBS=4` on commit 6b11944, on this 8-core
machine, with genbq_core and genbq_ota simulated as Magic's extraction (the core's fingers
merged, the OTA's not yet), trim codes 8/8, no mismatch. The configuration is written by
scripts/crossings_config.py from signoff/genbq.toml.

Every block worked at every crossing and every figure met its limit, so no block was mended
and no case was added as a row. The tightest were the switch's on-resistance with res and cap
low (20.5 kOhm against 50), the OTA's gain at a 1.2 V output at ff and the low supply
(71.3 dB against 66) and the loop bench's DC point at ff and the low supply (8.6 mV against 20).
The start-up run has no mismatch, so its output is already within 2 mV at the release.

## Figures

| Figure | Limit | ss, 1.98 V, -40 C | ff, 1.62 V, 85 C | ss, 1.62 V, -40 C, res and cap low | ff, 1.98 V, 85 C, res and cap high |
|---|---|---|---|---|---|
| Bias start-up to within 5 % | at most 50 us | 0.45251 | 0.70081 | 1.0601 | 0.53763 |
| vmid detector threshold, share of vdd | 0.35 to 0.45 | 0.40182 | 0.40189 | 0.39853 | 0.40374 |
| vmid detector hysteresis | at least 50 mV | 144.78 | 118.11 | 119.23 | 144.3 |
| Shortest gap between the phases | at least 20 ns | 37.4 | 56.09 | 68.2 | 37.9 |
| Early clearance, both clock edges | at least 5 ns | 11.4 | 18.2 | 19.7 | 12.1 |
| Complement skew | at most 2 ns | 0.3 | 0.41 | 0.5 | 0.34 |
| Outputs off their level with en low | 0 | 0 | 0 | 0 | 0 |
| OTA gain, output at 0.6 V | at least 66 dB | 76.453 | 77.215 | 75.608 | 78.308 |
| OTA gain, output at 1.2 V | at least 66 dB | 75.132 | 71.346 | 72.029 | 76.775 |
| OTA settling of a 0.3 V step to 0.1 % | at most 10 us | 5.3069 | 6.488 | 5.3383 | 6.52 |
| Switch on-resistance, 0.6 to 1.2 V | at most 50 kOhm | 5.805 | 5.3443 | 20.467 | 2.8275 |
| Phase margin, integrator 1 | at least 60 deg | 75.798 | 76.717 | 75.235 | 77.76 |
| Phase margin, integrator 2 | at least 60 deg | 86.444 | 87.594 | 92.306 | 86.757 |
| Loop bench DC point from vmid | at most 20 mV | 2.9123 | 8.5853 | 2.8426 | 2.8324 |
| Core alone: f0 | 3332 to 3468 Hz | 3397.4 | 3397.3 | 3394 | 3400 |
| Core alone: Q | 4.5 to 5.5 | 5.0024 | 5.0028 | 5.0422 | 4.9643 |
| Core alone: peak gain | 19 to 21 dB | 20.065 | 20.068 | 20.147 | 19.988 |
| Whole circuit: start-up, no mismatch | at most 2.5 ms | 0.1675 | 0.1675 | 0.1675 | 0.1675 |
| Whole circuit: release on the clock edge after ok | 3 | 3 | 3 | 3 | 3 |
| Whole circuit: further changes of the reset | 0 | 0 | 0 | 0 | 0 |

## CPU time

From each run's ngspice log (scripts/run_times.py); the clkgen, ota and tg decks printed no
analysis time at that commit. The machine was shared with other runs, which inflates CPU time.

| Bench | Point | CPU s |
|---|---|---|
| bias | ff_hot_low_supply | 181.6 |
| bias | ff_passives_high | 175.5 |
| bias | ss_cold_high_supply | 178.9 |
| bias | ss_passives_low | 180.6 |
| clkgen | ff_hot_low_supply | not in log |
| clkgen | ff_passives_high | not in log |
| clkgen | ss_cold_high_supply | not in log |
| clkgen | ss_passives_low | not in log |
| core_tone | ff_hot_low_supply | 14.1 |
| core_tone | ff_passives_high | 14.1 |
| core_tone | ss_cold_high_supply | 14.6 |
| core_tone | ss_passives_low | 14.0 |
| loop | ff_hot_low_supply | 8.0 |
| loop | ff_passives_high | 6.0 |
| loop | ss_cold_high_supply | 23.5 |
| loop | ss_passives_low | 16.8 |
| ota | ff_hot_low_supply | not in log |
| ota | ff_passives_high | not in log |
| ota | ss_cold_high_supply | not in log |
| ota | ss_passives_low | not in log |
| startup | ff_hot_low_supply | 155.8 |
| startup | ff_passives_high | 147.4 |
| startup | ss_cold_high_supply | 175.0 |
| startup | ss_passives_low | 166.8 |
| tg | ff_hot_low_supply | not in log |
| tg | ff_passives_high | not in log |
| tg | ss_cold_high_supply | not in log |
| tg | ss_passives_low | not in log |

28 runs, 1473 CPU s in all; 12 without a time; 8 cores here.
