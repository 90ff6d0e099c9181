# genbq

genbq is a trimmable switched-capacitor bandpass biquad for SKY130. It is the tone-select
filter of a duty-cycled wake-up radio: it passes a 3.4 kHz wake-up tone at Q = 5 with a peak
gain of 10 (20 dB), starts within 2.5 ms of enable and draws under 100 nA when disabled.
Two stray-insensitive integrators form an LDI loop clocked at 16 kHz; every branch capacitor
is switched on both plates, so the parasitics of the MIM plates and the switch junctions
never reach an integrating capacitor. A tester trims f0 and Q once, through two 4-bit codes
on pins.

## Block diagram

```
 clk ──────┬──────────────► genbq_clkgen ──► p1 p1b p2 p2b p1e p1eb p2e p2eb ──────┐
           │                     ▲ en                                              │
           └──► genbq_seq ──► rst rstb ───────────────────────────────────────┐    │
                   ▲ ok                                                       ▼    ▼
 en ───► genbq_bias ──► ibias1 ibias2 ──────────────────────────► ┌──── genbq_core ─────┐
 vmid ─► (ok needs vmid)                                          │ OTA1, CA: C4 from   │
                                                                  │   vout on p1        │
 vin ──────────────────────────────────────────────────────────► │ OTA2, CB: C3 from   │
 vmid (0.9 V) ─────────────────────────────────────────────────► │   vin, C5 from V1,  ├──► vout
 f0_trim[3:0] (trims C4), q_trim[3:0] (trims C6) ───────────────► │   C6 damping on p2  │
                                                                  └─────────────────────┘
```

| Block | Source | Contents |
|---|---|---|
| genbq | netlist/genbq.spice | top level: the four blocks below |
| genbq_core | netlist/genbq_core.spice | two OTAs, every switch, reset and trim switches, trim inverters |
| capacitor arrays | netlist/genbq_caps.spice | identical cap_mim_m3_1 units, written by scripts/capacitors.py |
| capacitor grid | layout/genbq_capgrid.tcl | common-centroid layout of the arrays, placed from the map that scripts/capacitors.py writes |
| genbq_ota | xschem/genbq_ota.sch | single-ended folded cascode, nfet lvt input pair |
| genbq_tg | xschem/genbq_tg.sch | lvt transmission gate |
| genbq_bias | xschem/genbq_bias.sch | beta multiplier on res_high_po, start-up, enable, ok |
| genbq_clkgen | xschem/genbq_clkgen.sch | cross-coupled NOR non-overlapping clocks, early phases |
| genbq_seq | rtl/genbq_seq.sv | reset sequencer, synthesised to sky130_fd_sc_hd |

## Results

Every figure below is from the schematic (no block is drawn yet), at the design-centre trim
codes 8/8, and was made by the CI run recorded in runs/ci_84609f7.md. Worst is the worst
value over the corners (tt; ss, 1.62 V, -40 C; ff, 1.98 V, 85 C) and, where the row has them,
five mismatch samples at each.

| Row | Specification | Worst | Where |
|---|---|---|---|
| f0 after trim | 3332 to 3468 Hz | 3398.5 Hz (range 3398.5 to 3400.7) | slow_cold, sample 4 |
| Q after trim | 4.5 to 5.5 | 5.087 (range 4.956 to 5.087) | fast_hot, sample 5 |
| Peak gain | 19 to 21 dB | 20.24 dB (range 19.97 to 20.24) | fast_hot, sample 5 |
| Start-up, enable to within 2 mV | at most 2.5 ms | 0.886 ms | slow_cold, sample 1 |
| Enabled power | at most 30 uW at tt | 18.5 uW | tt |
| Power-down current, 85 C, clock stopped | at most 100 nA | 1.53 nA | fast_hot, clock high |
| THD at 200 mV peak output (stretch) | at most -60 dBc at tt | -81.7 dBc | tt |
| 3.4 kHz over 1.6 kHz, equal tones | at least 12 dB | 18.98 dB | slow_cold |
| Phase margin, integrator 1, worse phase | at least 60 deg | 74.2 deg | fast_hot |
| Phase margin, integrator 2, worse phase | at least 60 deg | 86.2 deg | fast_hot |
| Bias start-up to within 5 % | at most 50 us | 1.24 us | slow_cold |
| Start-up, en tied high, vdd ramped in 1 us and 1 ms (own row) | at most 2.5 ms | 0.916 ms | tt, 1 ms ramp |
| Start-up, vmid 1 ms after vdd (own row) | at most 2.5 ms | 0.021 ms | slow_cold |
| Model f0 against the transistors | within 1 % | not measured: no model yet | |
| Sequencer bench, reset test, flow and slack | see the limits | not measured: not built yet | |

The rows not yet measured stand in signoff/pending with their reasons.

The power-down figure rests on the kit's combined model set (libs.tech/combined), the one
that signoff loads. With it the sequencer alone leaks 1.0 nA at ff, 1.98 V and 85 C, against
6.0 nA with the older libs.tech/ngspice set in the same run, and the kit's hd Liberty implies
about 19 nA at 85 C. Even the Liberty's figure leaves the 100 nA row a wide margin
(runs/seq_leakage.md).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vmid | input | 0.9 V mid-rail from the system, the analog ground of both integrators |
| vin | input | signal, referred to vmid |
| vout | output | filtered signal, valid at the end of the phase when clk is high (p1) |
| clk | input | 16 kHz, 50 % duty; the rising edge starts p1 |
| en | input | high enables; low powers everything down and resets both integrators |
| f0_trim[3:0] | input | f0 code, 0 to 15; f0 rises with the code |
| q_trim[3:0] | input | Q code, 0 to 15; Q falls as the code rises |

## Operation

With en high, the bias starts within 1.24 us at the slowest corner (CI run in
runs/ci_84609f7.md) and raises ok once its current is up and
vmid is present. The sequencer holds both integrators in reset until it has seen three rising
clock edges after ok, and releases them on a rising edge, which starts p1. en may be tied
high while vdd comes up, and vmid may arrive after vdd; the integrators stay in reset until
vmid exists. With en low the clock generator holds both phases low, every analog branch is
off, and the reset switches short both integrating capacitors.

`python3 scripts/capacitors.py` prints the trim steps of the realised H(z) with the nominal
capacitor values (no transistors): the f0 code moves f0 by 0.81 to 0.95 % a step, from -7.0 %
at code 0 to +6.0 % at code 15, and the Q code moves Q by 3.1 % a step at the bottom of its
range down to 2.1 % at the top, from +25 % to -15 %.

The trim codes are held on the pins. Until the recorded trim run exists, every bench holds
the design-centre codes, f0 8 and Q 8 (benches/trim_codes.spice, written by
scripts/trim_codes.py).

## Building and testing

The tools come from the machine: ngspice 45, xschem, Yosys, Magic and netgen, the sky130A
kit under PDK_ROOT, and Python 3 with numpy, scipy and pytest (requirements.txt). The
project also needs `signoff`, the sign-off command of this machine, which judges every
figure against the specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is listed in
signoff/pending.

The main bench, the tone response at typical:

    make tone

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/,
then the list of open items):

    make test

`.ci/run` installs what these use and calls `make test`. Single benches run at one corner
with `signoff sim signoff/genbq.toml BENCH --corner tt`.

## Documents

- doc/design_review.rst: the findings of the plan's review and what covers each.
- doc/design_notes.md: design failures met on the way, with cause and fix.
- runs/: recorded runs and their CPU times.
- signoff/pending: every row, part and planted fault not yet met or built, with its reason.
