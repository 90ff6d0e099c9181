# CI run of 28915bd

Run on a clean clone of commit 28915bd by `.ci/run` with an empty HOME and CI=true, on 2026-12-26
on this machine, pinned to two of its eight cores (`taskset -c 0,1`), so `nproc` gave 2 and each
of the six configurations ran `signoff run -j 2`, side by side. Exit 0. `.ci/run` ran from
14:46:38 to 18:42:50 UTC (236 min), and `make test` took 14,143 s of wall time. The shell's
children used 27,203 CPU s in all (27,047 s user, 156 s system, from `times`).

**The run is over its budget**: 27,203 CPU s against the 12,000 allowed with the macro drawn, and
236 min against the 120 min allowed on two cores. The tree differs from that of the CI run of
23eb5c4 (10,210 CPU s on eight cores, runs/ci_23eb5c4.md) in documents, records, the pending
list, one sentence of the trim record's text and the `figures` target of the Makefile, none of
which changes a netlist, a deck or a layout, and every figure below equals that run's. What was
read about the difference:

- The tone bench's run without mismatch at tt (reltol 1e-4) took 825 s in this run and 1,206 s in
  a run of the same deck beside it on two other cores (`signoff sim signoff/genbq.toml tone
  --corner tt --samples 2 -j 2`, pinned to cores 2 and 3), each with 357,586 Newton iterations.
  The trim record of c80eb01, on the same macro netlist and the same deck at the same codes, gives
  672 s. The same work took 1.2 to 1.8 times as long in this run and beside it as in that record.
- ngspice's analysis time is wall time here: tone tt sample 1 reports 1,317 s, and its deck and
  log were written 1,338 s apart. Samples 1 and 2 (200,116 and 194,973 iterations) ran from
  14:52 UTC while the five block configurations shared the two cores, the last of which ended at
  15:15, and took 1,317 and 1,503 s; samples 3 to 5 (196,187 to 203,437 iterations), started
  from 15:14 on, took 450 to 627 s.
- By bench, against the run of 23eb5c4: startup_ramp 7,261 s against 2,815 s, and it ran last,
  two runs at a time on the two cores; tone 10,106 against 6,872 s.

This stays open in signoff/pending as ci_cpu_budget. The cause of the machine's slower runs was
not found; the cost a period of the whole-circuit benches was not measured again on this tree.

The verdicts, as printed:

```
SIGNOFF PASS genbq: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS genbq_bias: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS genbq_clkgen: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS genbq_core: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS genbq_macro: 8 passed; not applicable: rebuilt
SIGNOFF PASS genbq_ota: 5 passed; not applicable: lef, rebuilt, goals, faults
```

The clone lay beside ../shared, so the lock check ran and passed in each configuration (PASS
lock, 2 of 2 items). The faults check of signoff/genbq.toml passed 3 of 3 (the bias's kick on
the wrong mirror, the sequencer released on the second edge, the f0 trim pins reversed), and
those of genbq_clkgen, genbq_core and genbq_macro 1 of 1 each. pytest: 424 passed, 8 xfailed.

Figures printed by signoff:

```
figures: genbq_bias.area_um2=4711 genbq_ota.area_um2=2648
figures: genbq_clkgen.area_um2=1403.9
figures: genbq_ota.area_um2=2648 genbq_bias.area_um2=4711 genbq_core.area_um2=34149
figures: genbq.area_um2=44419
figures: genbq_bias.area_um2=4711 genbq_ota.area_um2=2648
```

## Tables

Each configuration's spec/table.md of this run was compared with the table of the same name in
runs/ci_23eb5c4.md by `diff`, and all six are equal line by line. The table that
`python3 scripts/datasheet_table.py build/signoff --run 28915bd` writes from this run equals
that record's datasheet table in every row. They are not copied here again.

## Time of each ngspice run

ngspice's own analysis time from each run's log, written by scripts/run_times.py, with up to
twelve jobs (ngspice, Magic, Netgen) sharing the two cores at the start and two at the end (the line below the table
counts the machine's cores, not the two that the run was pinned to). By bench, with the number
of runs: tone 10106 s (16), startup_ramp 7261 s (15), startup 4255 s (15), bias 3261 s (8),
leakage 2725 s (12), select 2171 s (3), clkgen 1456 s (6), core_tone 1194 s (3), loop 479 s (6),
power 258 s (1), ota 70 s (3), tg 0 s (3).

| Bench | Point | Analysis s |
|---|---|---|
| bias | fast_hot | 119.8 |
| bias | slow_cold | 137.5 |
| bias | tt | 115.1 |
| bias | fast_hot | 220.2 |
| bias | slow_cold | 238.3 |
| bias | tt | 230.6 |
| clkgen | fast_hot | 94.3 |
| clkgen | slow_cold | 91.8 |
| clkgen | tt | 85.6 |
| leakage | fast_hot_clk_stop_0_temp_85 | 94.7 |
| leakage | fast_hot_clk_stop_1_temp_85 | 88.3 |
| leakage | slow_cold_clk_stop_0_temp_85 | 79.3 |
| leakage | slow_cold_clk_stop_1_temp_85 | 64.2 |
| leakage | tt_clk_stop_0_temp_85 | 68.7 |
| leakage | tt_clk_stop_1_temp_85 | 103.0 |
| loop | fast_hot | 13.8 |
| loop | slow_cold | 24.5 |
| loop | tt | 17.5 |
| ota | fast_hot | 22.7 |
| ota | slow_cold | 23.3 |
| ota | tt | 23.8 |
| power | tt | 258.2 |
| select | fast_hot | 725.9 |
| select | slow_cold | 714.3 |
| select | tt | 730.9 |
| startup | fast_hot_sample_1 | 402.3 |
| startup | fast_hot_sample_2 | 271.4 |
| startup | fast_hot_sample_3 | 263.4 |
| startup | fast_hot_sample_4 | 310.9 |
| startup | fast_hot_sample_5 | 283.1 |
| startup | slow_cold_sample_1 | 303.0 |
| startup | slow_cold_sample_2 | 288.8 |
| startup | slow_cold_sample_3 | 264.6 |
| startup | slow_cold_sample_4 | 261.8 |
| startup | slow_cold_sample_5 | 340.2 |
| startup | tt_sample_1 | 264.4 |
| startup | tt_sample_2 | 243.2 |
| startup | tt_sample_3 | 243.0 |
| startup | tt_sample_4 | 259.7 |
| startup | tt_sample_5 | 255.5 |
| startup_ramp | fast_hot_ramp_us_1000_vmid_ramp_us_10_vmid_us_0 | 333.3 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_1000_vmid_us_0 | 405.9 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_10_vmid_us_0 | 211.6 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_10_vmid_us_1000 | 405.2 |
| startup_ramp | fast_hot_ramp_us_1_vmid_ramp_us_5000_vmid_us_0 | 991.5 |
| startup_ramp | slow_cold_ramp_us_1000_vmid_ramp_us_10_vmid_us_0 | 254.0 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_1000_vmid_us_0 | 340.2 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_10_vmid_us_0 | 274.8 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_10_vmid_us_1000 | 441.7 |
| startup_ramp | slow_cold_ramp_us_1_vmid_ramp_us_5000_vmid_us_0 | 1108.6 |
| startup_ramp | tt_ramp_us_1000_vmid_ramp_us_10_vmid_us_0 | 482.0 |
| startup_ramp | tt_ramp_us_1_vmid_ramp_us_1000_vmid_us_0 | 384.3 |
| startup_ramp | tt_ramp_us_1_vmid_ramp_us_10_vmid_us_0 | 373.2 |
| startup_ramp | tt_ramp_us_1_vmid_ramp_us_10_vmid_us_1000 | 356.4 |
| startup_ramp | tt_ramp_us_1_vmid_ramp_us_5000_vmid_us_0 | 898.6 |
| tg | fast_hot | 0.0 |
| tg | slow_cold | 0.0 |
| tg | tt | 0.0 |
| tone | fast_hot_sample_1 | 433.1 |
| tone | fast_hot_sample_2 | 490.0 |
| tone | fast_hot_sample_3 | 492.1 |
| tone | fast_hot_sample_4 | 434.7 |
| tone | fast_hot_sample_5 | 420.7 |
| tone | slow_cold_sample_1 | 492.0 |
| tone | slow_cold_sample_2 | 433.7 |
| tone | slow_cold_sample_3 | 547.0 |
| tone | slow_cold_sample_4 | 576.8 |
| tone | slow_cold_sample_5 | 453.6 |
| tone | tt | 825.1 |
| tone | tt_sample_1 | 1317.1 |
| tone | tt_sample_2 | 1503.4 |
| tone | tt_sample_3 | 449.7 |
| tone | tt_sample_4 | 610.4 |
| tone | tt_sample_5 | 627.1 |
| bias | fast_hot | 451.8 |
| bias | slow_cold | 948.8 |
| bias | tt | 918.7 |
| clkgen | fast_hot | 315.4 |
| clkgen | slow_cold | 451.5 |
| clkgen | tt | 417.5 |
| core_tone | fast_hot | 403.7 |
| core_tone | slow_cold | 388.9 |
| core_tone | tt | 401.7 |
| loop | fast_hot | 74.8 |
| loop | slow_cold | 187.8 |
| loop | tt | 160.4 |
| leakage | fast_hot_clk_stop_0_temp_85 | 263.7 |
| leakage | fast_hot_clk_stop_1_temp_85 | 301.6 |
| leakage | slow_cold_clk_stop_0_temp_85 | 297.1 |
| leakage | slow_cold_clk_stop_1_temp_85 | 294.8 |
| leakage | tt_clk_stop_0_temp_85 | 536.0 |
| leakage | tt_clk_stop_1_temp_85 | 533.6 |

92 runs, 33357 s of analysis in all; 0 without a time; 8 cores here.
