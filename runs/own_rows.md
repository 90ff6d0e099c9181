# Block rows, start-up rows and THD on the schematic

These runs cover the clock generator, OTA and transmission-gate rows, the vmid detector, the
start-up figures counted from the reset release, and THD from the steady tone cycles. They
were made with `signoff sim` on the schematic, one bench at a time, on this machine at
commits 4fb32b4 to 5cb6997, whose circuits are the same (the later commits change only what the
posts and decks print). No whole `signoff run` was made. Trim codes are 8/8 throughout.

## Commands

    signoff sim signoff/genbq.toml clkgen ota tg bias --corner tt,slow_cold,fast_hot -j 2
    signoff sim signoff/genbq.toml startup --corner tt --samples 2 -j 1
    signoff sim signoff/genbq.toml startup --corner slow_cold,fast_hot --samples 2 -j 1
    signoff sim signoff/genbq.toml startup_ramp --corner tt --at vmid_ramp_us=10 -j 1
    signoff sim signoff/genbq.toml startup_ramp --corner tt --at vmid_ramp_us=1000 --at ramp_us=1 --at vmid_us=0 -j 1
    signoff sim signoff/genbq.toml startup_ramp --corner tt --at vmid_ramp_us=5000 --at ramp_us=1 --at vmid_us=0 -j 1
    signoff sim signoff/genbq.toml startup_ramp --corner slow_cold -j 1
    signoff sim signoff/genbq.toml startup_ramp --corner fast_hot -j 1
    signoff sim signoff/genbq.toml tone --corner tt --samples 0 -j 1
    signoff sim signoff/genbq.toml power --corner tt -j 1
    signoff sim signoff/genbq.toml leakage --corner fast_hot --at clk_stop=1 -j 1

The locked start-up row ran two mismatch samples at each corner, not the five of CI.

## Block rows

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| clkgen_nonoverlap_min | at least 20 ns | 47.3 ns | 68.2 ns | 37.9 ns |
| clkgen_nonoverlap_max | at most 1000 ns | 47.4 ns | 68.3 ns | 38.0 ns |
| clkgen_early_clearance | at least 5 ns | 14.9 ns | 19.7 ns | 12.1 ns |
| clkgen_complement_skew | at most 2 ns | 0.40 ns | 0.50 ns | 0.33 ns |
| clkgen_off_in_powerdown | 0 | 0 | 0 | 0 |
| ota_gain_low_swing (0.6 V out) | at least 66 dB | 77.6 dB | 74.9 dB | 78.8 dB |
| ota_gain_high_swing (1.2 V out) | at least 66 dB | 75.4 dB | 71.4 dB | 77.2 dB |
| ota_settling (0.3 V to 0.1 %) | at most 10 us | 6.04 us | 5.57 us | 6.48 us |
| tg_on_resistance (0.6 to 1.2 V) | at most 50 kOhm | 5.44 kOhm | 20.5 kOhm | 2.83 kOhm |
| bias_startup | at most 50 us | 0.80 us | 1.24 us | 0.45 us |
| bias_ok_needs_vmid | at most 0.15 V | 0.6 mV | 0.4 mV | 0.7 mV |
| bias_vmid_threshold | 0.35 to 0.45 of vdd | 0.402 | 0.401 | 0.402 |
| bias_vmid_hysteresis | at least 50 mV | 131 mV | 123 mV | 141 mV |
| bias_supply_ramp, bias_en_before_vdd | 1 | 1 | 1 | 1 |

ok falls again at 0.329, 0.325 and 0.331 of vdd, and rises from 10 % to 90 % in 0.050,
0.079 and 0.062 us while vmid ramps by 11 mV a microsecond.

## Start-up

The settle time runs from enable (from vmid at its value in the ramp cases) to the later of
the reset release and the last entry into the 2 mV band. release_ms is the release counted
from the same instant. Every run released the reset once, on the third rising clock edge
after ok (flips 0, release_edges 3).

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup, locked row, samples 1 and 2: settle_ms | 0.636, 1.074 | 0.824, 0.949 | 0.511, 1.074 |
| startup: release_ms | 0.168 | 0.168 | 0.168 |
| vdd in 1 us, vmid 10 us after it | 0.177 (release 0.177) | 0.177 (0.177) | 0.177 (0.177) |
| vdd in 1 ms, vmid 10 us after it | 0.178 (0.178) | 0.178 (0.178) | 0.178 (0.178) |
| vdd in 1 us, vmid 1 ms later | 0.177 (0.177) | 0.177 (0.177) | 0.177 (0.177) |
| vdd in 1 us, vmid ramped over 1 ms | 0.103 (-0.053) | 0.228 (-0.116) | 0.072 (0.072) |
| vdd in 1 us, vmid ramped over 5 ms | 0.080 (-0.826) | 0.080 (-1.201) | 0.080 (-0.389) |

The start-up own rows run without mismatch, so the output has almost no offset step at the
release and each figure is the release itself. On a vmid ramp the reset is released once vmid
passes 0.4 of vdd, before the ramp ends (a negative release_ms), and the output then follows
vmid. Every figure meets the 2.5 ms limit.

## THD at tt

The same tone run gives f0 3399.9 Hz, Q 5.021 and 20.10 dB, and 24 samples in five whole
tone cycles from 2.65 to 4.12 ms.

| Method | THD | HD2 | HD3 |
|---|---|---|---|
| Steady cycles more than 5 tau after the release (now) | -82.49 dBc | -83.08 dBc | -93.43 dBc |
| Residual of the H(z) fit from the release to the tone's end, this record | -82.06 dBc | | |
| Residual of the H(z) fit, 11-cycle tone (runs/ci_84609f7.md) | -81.65 dBc | | |

## Locked rows that the new vmid detector moves

| Row | Limit | Figure | Before (runs/ci_84609f7.md) |
|---|---|---|---|
| enabled_power, tt | at most 30 uW | 19.71 uW | 18.53 uW |
| powerdown_current, fast_hot, clock high | at most 100 nA | 1.548 nA | 1.531 nA |

The divider and comparator draw about 0.65 uA at 1.8 V, which is most of the 1.2 uW added.

## CPU time of each ngspice run

Written by scripts/run_times.py from each run's log.

| Bench | Point | CPU s |
|---|---|---|
| bias | fast_hot | 42.8 |
| bias | slow_cold | 50.9 |
| bias | tt | 50.9 |
| clkgen | fast_hot | 17.7 |
| clkgen | slow_cold | 19.6 |
| clkgen | tt | 15.5 |
| ota | fast_hot | 4.5 |
| ota | slow_cold | 4.9 |
| ota | tt | 4.9 |
| tg | fast_hot | 0.0 |
| tg | slow_cold | 0.0 |
| tg | tt | 0.0 |
| startup | tt_sample_1 | 175.5 |
| startup | tt_sample_2 | 183.5 |
| startup | fast_hot_sample_1 | 141.9 |
| startup | fast_hot_sample_2 | 143.5 |
| startup | slow_cold_sample_1 | 147.5 |
| startup | slow_cold_sample_2 | 163.3 |
| startup_ramp | tt_ramp_us_1000_vmid_ramp_us_10.0_vmid_us_0 | 176.3 |
| startup_ramp | tt_ramp_us_1_vmid_ramp_us_10.0_vmid_us_0 | 161.9 |
| startup_ramp | tt_ramp_us_1_vmid_ramp_us_10.0_vmid_us_1000 | 197.9 |
| startup_ramp | tt_ramp_us_1.0_vmid_ramp_us_1000.0_vmid_us_0.0 | 197.9 |
| startup_ramp | tt_ramp_us_1.0_vmid_ramp_us_5000.0_vmid_us_0.0 | 475.2 |
| startup_ramp | slow_cold_ramp_us_1000_vmid_ramp_us_10_vmid_us_0 | 181.1 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_1000_vmid_us_0 | 197.6 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_10_vmid_us_0 | 167.0 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_10_vmid_us_1000 | 212.5 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_5000_vmid_us_0 | 437.3 |
| startup_ramp | fast_hot_ramp_us_1000_vmid_ramp_us_10_vmid_us_0 | 179.6 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_1000_vmid_us_0 | 193.3 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_10_vmid_us_0 | 167.0 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_10_vmid_us_1000 | 206.0 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_5000_vmid_us_0 | 399.1 |
| tone | tt | 254.5 |
| power | tt | 178.5 |
| leakage | fast_hot_clk_stop_1.0_temp_85 | 108.0 |

36 runs, 5258 CPU s in all; 0 without a time; 8 cores here.
