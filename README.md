# genbq

genbq is a trimmable switched-capacitor bandpass biquad for SKY130. It is the tone-select
filter of a duty-cycled wake-up radio: it passes a 3.4 kHz wake-up tone at Q = 5 with a peak
gain of 10 (20 dB), starts within 2.5 ms of enable and draws under 100 nA when disabled.
Two stray-insensitive integrators form an LDI loop clocked at 16 kHz; every branch capacitor
is switched on both plates, so the parasitics of the MIM plates and the switch junctions
never reach an integrating capacitor. A tester trims f0 and Q once, through two 4-bit codes
on pins.

It is delivered as one drawn macro of 156.79 x 283.3 um (44,419 um2): the core with its
capacitor grid on top, the bias, the clock generator and the routed sequencer in a strip under
it, and every port a pin on the macro's edge. `make` builds its GDS and LEF in build/layout.

![Layout of the genbq macro](doc/figures/genbq_layout.png)

| Edge | Pins, from the bottom or the left |
|---|---|
| left | vdd, vss, q_trim[3:0], f0_trim[3:0], vmid (metal3) |
| right | vin, vout (metal3) |
| bottom | clk, en (metal2) |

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

| Block | Source | Layout | Symbol | Contents |
|---|---|---|---|---|
| genbq | netlist/genbq.spice | layout/genbq.tcl | xschem/genbq.sym | the macro: the four blocks below and the top wires |
| genbq_core | netlist/genbq_core.spice | layout/genbq_core.tcl | | two OTAs, every switch, reset and trim switches, trim inverters |
| capacitor arrays | netlist/genbq_caps.spice | layout/genbq_capgrid.tcl | | identical cap_mim_m3_1 units; scripts/capacitors.py writes the netlist and the grid's placement map |
| genbq_ota | xschem/genbq_ota.sch | layout/genbq_ota.tcl | xschem/genbq_ota.sym | single-ended folded cascode, nfet lvt input pair |
| genbq_tg | xschem/genbq_tg.sch | layout/genbq_tg.tcl | xschem/genbq_tg.sym | lvt transmission gate |
| trim inverter | in netlist/genbq_core.spice | layout/genbq_inv.tcl | | long-channel inverter for each trim bit |
| genbq_bias | xschem/genbq_bias.sch | layout/genbq_bias.tcl | xschem/genbq_bias.sym | beta multiplier on res_high_po, start-up, enable, ok |
| genbq_clkgen | xschem/genbq_clkgen.sch | layout/genbq_clkgen.tcl | xschem/genbq_clkgen.sym | cross-coupled NOR non-overlapping clocks, early phases |
| genbq_seq | rtl/genbq_seq.sv | flow/config.mk | | reset sequencer, synthesised to sky130_fd_sc_hd and routed by the kit's OpenROAD flow |

Every block is drawn and placed in the macro. Every bench of the whole circuit simulates the
macro as Magic's extraction of its layout (capacitance only), with the parallel fingers of each
transistor merged back into one device by scripts/merge_fingers.py. The blocks keep their own
extractions for the benches that place them alone. Each symbol has its pins in the
subcircuit's port order, which tests/test_symbol_pins.py checks by netlisting an instance of
it.

## Results

The CI run of 23eb5c4 (runs/ci_23eb5c4.md) repeated every row on the drawn macro's extraction,
and all six configurations signed off there, with the datasheet values of that run in its
record. The table below is from the run before it, on the blocks drawn alone.

Every figure below was made by the CI run recorded in runs/ci_5d2d419.md, at the trim codes
8/8 that the recorded trim run kept (runs/trim.md). All five configurations signed off
(SIGNOFF PASS). The datasheet (doc/datasheet.md) gives every row's least, typical and greatest
value. Worst is the worst value over the corners (tt; ss, 1.62 V, -40 C; ff, 1.98 V,
85 C) and, where the row has them, five mismatch samples at each. Margin is the worst value's
distance to the nearer limit. In the From column, layout means that every analog block (the
core with both OTAs, every switch and the capacitor arrays, the bias and the clock generator) is
simulated as the extraction of its layout, with the sequencer as its kit cells' layouts,
extracted.

| Row | Specification | Worst | Margin | Where | From |
|---|---|---|---|---|---|
| f0 after trim | 3332 to 3468 Hz | 3395.9 Hz (range 3395.9 to 3399.2) | 63.9 Hz | fast_hot, sample 5 | layout |
| Q after trim | 4.5 to 5.5 | 5.057 (range 4.960 to 5.057) | 0.443 | fast_hot, sample 4 | layout |
| Peak gain | 19 to 21 dB | 20.17 dB (range 19.97 to 20.17) | 0.83 dB | fast_hot, sample 3 | layout |
| Start-up, enable to within 2 mV | at most 2.5 ms | 0.949 ms | 1.55 ms | slow_cold, sample 1 | layout |
| Enabled power | at most 30 uW at tt | 19.7 uW | 10.3 uW | tt | layout |
| Power-down current, 85 C, clock stopped | at most 100 nA | 1.65 nA | 98.3 nA | fast_hot, clock high | layout |
| THD at 200 mV peak output (stretch) | at most -60 dBc at tt | -84.2 dBc | 24.2 dB | tt | layout |
| 3.4 kHz over 1.6 kHz, equal tones | at least 12 dB | 18.99 dB | 6.99 dB | slow_cold | layout |
| Phase margin, integrator 1, worse phase | at least 60 deg | 75.3 deg | 15.3 deg | fast_hot | drawn OTA, extracted loads |
| Phase margin, integrator 2, worse phase | at least 60 deg | 85.7 deg | 25.7 deg | fast_hot | drawn OTA, extracted loads |
| Bias start-up to within 5 % | at most 50 us | 1.24 us | 48.8 us | slow_cold | drawn bias and OTAs |
| Drawn bias alone, start-up (genbq_bias) | at most 50 us | 1.24 us | 48.8 us | slow_cold | drawn bias and OTAs |
| Core alone, f0 on bench phases (genbq_core) | 3332 to 3468 Hz | 3395.7 Hz | 63.7 Hz | fast_hot | layout |
| OTA stability, worst loop and phase (genbq_ota) | at least 60 deg | 75.3 deg | 15.3 deg | fast_hot | drawn OTA, extracted loads |
| Drawn clock generator alone, shortest non-overlap (genbq_clkgen, own row) | at least 20 ns | 41.2 ns | 21.2 ns | fast_hot | drawn clock generator |
| Start-up, en tied high, vdd ramped in 1 us and 1 ms (own row) | at most 2.5 ms | 0.209 ms | 2.29 ms | slow_cold, 1 ms ramp | layout |
| Start-up, vmid 1 ms after vdd (own row) | at most 2.5 ms | 0.208 ms | 2.29 ms | slow_cold | layout |
| Start-up, vmid ramped over 1 ms and 5 ms (own row) | at most 2.5 ms | 0.228 ms | 2.27 ms | slow_cold, 1 ms ramp | layout |
| Model f0 against the transistors | within 1 % | +0.068 % (range +0.021 to +0.068 %) | 0.93 % | slow_cold | model against the extracted core |
| Sequencer bench: failures, unknown outputs after reset | 0 and 0 | 0 and 0 | none allowed | | RTL in Icarus |
| Sequencer flow: route and antenna violations | 0 | 0 | none allowed | | OpenROAD flow |
| Sequencer slack, 5 % derate, slow and fast | at least 0 ns | 0.918 ns and 0.391 ns | 0.391 ns | hold, ss 100 C and ff 100 C | OpenROAD flow |

The transient figures rest on these tolerances, each compared with a run at reltol 1e-5 where
the figure is worst (runs/precision.md). The start-up rows run KLU with Gear at reltol 1e-4 on a
lean bench clock (four segments an edge). f0, Q and peak gain come from the tone's mismatch
samples at KLU's default tolerance (reltol 1e-3), and the tone run without mismatch at each
corner, which also carries THD, runs at reltol 1e-4. Selection and enabled power run at the
default tolerance. The power-down current, the bias start-up and the clock generator's rows
were not compared with reltol 1e-5.

The project's own rows on the blocks (the clock generator's non-overlap, early clearance,
skew and power-down outputs, the OTA's gain at 0.6 and 1.2 V and its settling, the switch's
on-resistance, the vmid detector's threshold and hysteresis) are all met in the same run; its
record lists them. The three planted faults of signoff/genbq.toml (the bias's start-up kick on
the wrong mirror, the sequencer released on the second edge, the core's f0 trim pins listed
LSB first in its .subckt line) and the layout faults of signoff/genbq_core.toml (the Q trim
switches' gates swapped) and signoff/genbq_clkgen.toml (p1 and p1e swapped at their drivers) are
each caught. The bias fault is planted in the bias's sheet and its layout script alike, and its
build remakes the layout and the extraction that the benches simulate.

The power-down figure rests on the kit's combined model set (libs.tech/combined), the one
that signoff loads. With it the sequencer alone leaks 1.0 nA at ff, 1.98 V and 85 C, against
6.0 nA with the older libs.tech/ngspice set in the same run, and the kit's hd Liberty implies
about 19 nA at 85 C. Even the Liberty's figure leaves the 100 nA row a wide margin
(runs/seq_leakage.md).

## Layout

### Macro

layout/genbq.tcl places the core at the top, and the bias, the clock generator and the
sequencer in the strip under it, and draws the top wires with explicit rules. The eight phase
lines run as one bus from the clock generator to the core's bottom-edge pins, and rst and rstb
join it from the sequencer. The bus never runs beside vin, vout, vg1, vg2 or the top-plate bus.
vin and vout are the core's own right-edge pins, which lie on the macro's edge, away from vg1,
vg2 and the top-plate bus. Inside the core they leave 0.3 um apart with no vmid track between
them, which couples 2.34 fF from vout into vin; the vmid shields that the plan puts on both sides
of vin are not drawn yet (signoff/pending). ibias1 and ibias2 share a row with vmid on both
sides. The digital straps of the clock generator and
the sequencer meet the analog ones only at the supply pins. Magic writes the LEF from the drawn
cell, and signoff/genbq_macro.toml judges its DRC, LVS, LEF, area and power-down current.

### Core

layout/genbq_core.tcl (`make layout`) draws the core from the cells that their own scripts
draw, with explicit coordinates, in 156.79 x 217.8 um (34,149 um2). The capacitor grid is on
top. Under it one switch row takes the grid's top-plate buses from below, with the top-plate
switches on the left and in the middle and the driven switches on the right. The reset
switches and the gate lines lie under the switch row, and both OTAs stand side by side on the
bottom edge, OTA2 mirrored.

![Layout of genbq_core](doc/figures/genbq_core_layout.png)

- **Capacitors.** The ratio units of CA, CB, C3, C4, C5 and C6 share one 11 x 13 grid of
  6.8 um cap_mim_m3_1 units whose assignment is point-symmetric about the centre (C4's odd
  unit takes the centre cell), inside a ring of dummy units with both plates on vmid. The trim
  units are split between a row above and a row below the grid, so every capacitor's centroid
  is the grid's centre. The f0 LSB and the Q LSB are single units, so each stands at the middle
  of its row. Top plates face the virtual-ground side. Magic's extraction makes every unit
  about 5 % larger than the model, because it takes the metal4 over a unit for metal4 over
  metal3, though the top plate lies between them in silicon. Ratios of equal units cancel, and
  the model reads the same extraction (runs/layout_genbq_core.md).
- **Top-plate nets.** Inside the grid each net has its own metal2 track in the channels
  between the unit columns, under a metal3 segment of each unit's own top net, which shields
  it from the neighbouring bottom plate, with a vmid stack closing each channel. The column
  pitch is 11.87 um. No driven track crosses a top-plate one.
- **Switches and lines.** Every switch with a top-plate net on one side has it on pin a, and a
  virtual ground wins over another top plate. Each trim line runs only from its pin to its own
  bit. v1 runs from OTA1 round the left edge inside the block. The extraction puts at most
  0.24 fF between any phase, reset or trim line and any one top-plate net, 0.20 fF from p2eb
  into vg2, and 0.031 fF in all between the signal nets and the top-plate nets
  (runs/layout_genbq_core.md).
- **OTAs.** The input pair is interdigitated between two dummies that share its diffusion,
  the ratio units stand in one row, MTAIL5 stands between two abutted dummies, the folding
  sources are folded into two mirrored halves of one point-symmetric pattern under the
  compensation capacitor, and each OTA has its own guard ring. With the kit's stress terms
  taken from the drawing, which Magic's extraction does not carry, each OTA has -0.52 mV of
  offset at tt from the stress terms (runs/ota_offset.md).

### Bias

layout/genbq_bias.tcl draws the bias in 86.6 x 54.4 um (4,711 um2) inside its own p-tap guard
ring on vss.

![Layout of genbq_bias](doc/figures/genbq_bias_layout.png)

- **Resistors.** The lower two thirds hold the resistors. The vmid detector's divider is a stack
  of forty 74.27 um res_high_po lines with a shorted dummy line at each end. Each of its ten
  units is four adjacent lines in series, and the units are interdigitated so that the four
  below the 0.4 tap and the six above it share the stack's centre. R1 is three 31.02 um units
  between two dummies, left of the stack. Each unit is shorter than an equal share by the
  length that the kit's model gives its contact heads, so R1 and every divider unit keep their
  single-device resistance within 0.005 % at tt (runs/sheets.md).
- **Mirrors.** The pfet ratio units (MP1, MP2 and the four output units) stand in one row on
  one diffusion, the reference pair in the middle and a dummy at each end and between unlike
  strips. The nfet units (MN1 and the four MN2 units) form the row under it in the same way.
- **Start-up and detector.** The start-up stack runs across the top, apart from the mirrors.
  The comparator pair is one lvt diffusion with a dummy at each end, right of the ratio rows.
- **Pins.** ibias1, ibias2 and vmid leave at the top edge towards the core, en and ok at the
  right edge.

### Clock generator

layout/genbq_clkgen.tcl draws the clock generator in 64.4 x 21.8 um (1,404 um2) as three rows
inside a p-tap guard ring on vss, with its own vdd straps.

![Layout of genbq_clkgen](doc/figures/genbq_clkgen_layout.png)

- **Rows.** The bottom row holds the cross-coupled NORs with the clock and enable inverters,
  the middle row the delay chains, and the top row the drivers. Phase 1 fills the left half and
  phase 2 its mirror image.
- **Drivers.** Each true and complement driver stands beside its partner and is fed from one
  node, so their skew stays at 0.5 ns on the extraction.
- **Pins.** The eight phases leave at the top edge towards the switch rows, and clk and en
  enter at the bottom.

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
runs/ci_5d2d419.md) and raises ok once its current is up and vmid is present. The sequencer holds both integrators in reset until it has seen three
rising clock edges after ok, and releases them on a rising edge, which starts p1. With en low
the clock generator holds both phases low, every analog branch is off, and the reset switches
short both integrating capacitors.

vmid and vin must be applied after vdd, because vmid on a transmission gate forward-biases the
pfet's well while vdd is low. en may be tied high while vdd comes up. ok needs vmid above
0.40 of vdd, so the integrators stay in reset until vmid exists. With vmid ramped at about
11 mV/us, ok rises and falls again at trip points 133 to 148 mV apart over the three corners
(bias bench, CI run in runs/ci_5d2d419.md); that figure includes the detector's delay, so the
static hysteresis is smaller. The start-up benches cover enable with everything present, vdd
ramped in 1 us and in 1 ms with en tied high and vmid following, vmid applied 1 ms after vdd,
and vmid ramped behind vdd over 1 ms and over 5 ms. Start-up is counted from enable, or from
the later of vdd and vmid at their values, to the later of the release and the output's last
entry into the 2 mV band.

### Clock phases

Int1 integrates on p1 (clk high) and Int2 on p2 (clk low). Each phase has an early copy
(p1e, p2e) that drives the switches on the virtual-ground side, so those open first and the
charge they inject does not depend on the signal. The complements (p1b, p2b, p1eb, p2eb) are
not drawn.

```
          |<-------------------- 62.5 us -------------------->|
clk       /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾
p1e       ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/‾‾
p1        ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/‾
p2e       ‾\_________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____
p2        ‾‾\_________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
                                  vout sampled here ^
```

At tt, with the real loads of the whole circuit, the edges follow the clock as below, read
at half the supply in the last clock period of the opoint record (runs/datasheet_runs.md),
which simulates the clock generator's sheet. Its extraction alone gives a 51.8 ns gap at tt
with 50 fF on each output (clkgen bench, runs/ci_5d2d419.md).
The non-overlap gap is the time from the last fall of the ending pair to the first rise of the
starting pair.

| Edge | After clk falls | After clk rises |
|---|---|---|
| early phase of the ending pair falls | 62.5 ns (p1e) | 61.4 ns (p2e) |
| late phase of the ending pair falls | 78.5 ns (p1) | 77.2 ns (p2) |
| early phase of the starting pair rises | 124.3 ns (p2e) | 122.9 ns (p1e) |
| late phase of the starting pair rises | 139.3 ns (p2) | 138.0 ns (p1) |
| non-overlap gap | 45.8 ns | 45.7 ns |

![Clock phases](doc/figures/genbq_phases.png)

`python3 scripts/capacitors.py` prints the trim steps of the realised H(z) with the nominal
capacitor values (no transistors): the f0 code moves f0 by 0.81 to 0.95 % a step, from -7.0 %
at code 0 to +6.0 % at code 15, and the Q code moves Q by 3.1 % a step at the bottom of its
range down to 2.1 % at the top, from +25 % to -15 %.

## Trim

A tester trims each part once, at 27 C and 1.8 V, using only the pins: the 3.4 kHz tone on
vin, vout, clk, en and the two codes. It takes the tone at each falling clk edge and vout
0.5 us before that edge, while p1 holds it, from 0.25 ms after en rises, which is later than
the integrators' release can come. genbq/trim.py fits the pole pair at codes 8/8, scales the
capacitor-ratio tables of K4 K5 (f0 code) and K6 (Q code) through that reading, picks the f0
code, then the Q code at that f0 code, and measures once more. Where the confirming reading is
more than half a step off, it moves one step and reads again, at most twice. On the model
(tests/test_trim.py) the procedure brings 179 of 180 seeded cases, 60 drawn at each corner's
OTA gain with each branch off by up to 3 %, within 0.5 % of 3400 Hz and 3 % of Q = 5. The
miss (slow_cold, f0 +0.50 %) has an f0 step of 1.11 % from code 7 to 8. The two cases with
K4 K5 12 % low lie past the top of the f0 range at every corner. All seven are listed misses
(tests/cases/trim_misses.txt).

`make trim` runs the procedure once on the whole circuit at tt, with the core extracted, and
writes the codes to benches/trim_codes.spice through scripts/trim_codes.py. Every bench and
corner holds them. The recorded run on the extracted macro (runs/trim.md, commit c80eb01) kept the design-centre
codes:

| Code | Value | f0 | Q | Peak gain |
|---|---|---|---|---|
| f0_trim[3:0] | 8 (1000) | 3398.4 Hz | 5.002 | 20.06 dB |
| q_trim[3:0] | 8 (1000) | | | |

The same run drove each code to its ends with the other held. f0 code 0 and 15 gave 3161.2 Hz
and 3601.6 Hz, and Q code 0 and 15 gave Q = 6.258 and 4.263, each within 0.11 % of the
capacitor tables scaled through the reading at 8/8. Each run also saved p1 and rst inside the
IP for a cross-check that the reading never uses: the fit starts 82.5 us after the release,
and vout is read 587 ns before p1 falls and moves by under 0.1 uV from there to the clk edge.

## Benches

Each bench is a plain ngspice deck in benches/, or a command that runs its own decks through
the corner's header and netlists from signoff. Every deck of the whole circuit drives clk from
a source with 10 ns edges through 100 Ohm, vin through 10 kOhm and vmid through 1 kOhm, and
loads vout with the next stage's sampling capacitor.

| Bench | Deck or command | Drives | Rows it feeds |
|---|---|---|---|
| tone | benches/tone.sp | whole circuit, 20 mV at 3.4 kHz for 14 cycles, then ring-down | f0, q, peak_gain, thd |
| select | benches/select.sp | whole circuit, 3.4 kHz and 1.6 kHz tones together | function_typical, function |
| startup | benches/startup.sp | whole circuit, en raised with no input | startup |
| startup_ramp | benches/startup_ramp.sp | whole circuit, en tied high, vdd and vmid ramped | startup_supply_ramp, startup_vmid_late, startup_vmid_ramp |
| power | benches/power.sp | whole circuit, enabled with the tone running | enabled_power |
| leakage | benches/leakage.sp | whole circuit, a listen window, then disabled with the clock stopped | powerdown_current |
| loop | benches/loop.sp | each integrator's OTA loop in both phases, with its real loads | stability_integrator1, stability_integrator2, loop_dc_point; ota_stability (genbq_ota) |
| bias | benches/bias.sp | the bias into its two OTAs, en stepped, vdd and vmid ramped | bias_startup and the own bias rows; bias_drawn_startup (genbq_bias) |
| clkgen | benches/clkgen.sp | the clock generator with 50 fF on each output | the own clkgen rows; clkgen_drawn_nonoverlap (genbq_clkgen) |
| ota | benches/ota.sp | one OTA, open loop and with a 0.3 V step | ota_gain_low_swing, ota_gain_high_swing, ota_settling |
| ota_offset | benches/ota_offset.sp | the drawn OTA in unity feedback with its fingers' stress terms (`make ota-offset`) | none, a recorded run |
| tg | benches/tg.sp | one transmission gate, closed, over the signal range | tg_on_resistance |
| core_tone | benches/core_tone.sp | the extracted core alone on bench phases | core_f0 (genbq_core) |
| model | genbq/model_bench.py with benches/model_ota.sp and model_core.sp | the MIM units, the OTA on its phase's capacitors, the extracted core alone | model_f0 |
| seq_sim | scripts/seq_sim.py with benches/seq_tb.sv | the sequencer's RTL in Icarus against a reference model | logic_bench, logic_reset |
| seq_flow | flow/seq_flow.py | the sequencer through the kit's OpenROAD flow | logic_route, logic_slack_slow, logic_slack_fast |
| trim, trim_ends | genbq/trim_bench.py | whole circuit at tt at the tester's pins (`make trim`) | none, a recorded run |
| opoint | benches/opoint.sp | whole circuit as schematics, the operating point (`make datasheet-figures`) | none, a recorded run |

## Building and testing

The tools come from the machine: ngspice 45, xschem, Yosys, Magic, netgen and KLayout,
Icarus Verilog, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, the sky130A kit
under PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt). The
project also needs `signoff`, the sign-off command of this machine, which judges every
figure against the specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is listed in
signoff/pending.

`make` builds everything from source: the schematic netlists, the synthesised sequencer and
its routed layout from the kit's OpenROAD flow, the drawn cells, the core and the macro with its
LEF in build/layout, Magic's extraction of every drawn block and of the macro with their fingers
merged, and the loop bench's loads from the macro's extraction.

The main bench, the tone response at typical:

    make tone

The tests, as CI runs them (pytest, the coupling report of the macro's extraction, which fails
when any phase, reset or trim line couples more than 0.3 fF into a top-plate net and lists vout
against vg1 and vg2, the model's check that no top-plate net couples more than 1 fF to a driven
net, then `signoff run` on every configuration in signoff/, side by side, then the list of open
items):

    make test

| Configuration | Kind | Judges |
|---|---|---|
| signoff/genbq.toml | models | every row of the specification and the project's own rows, on the whole circuit |
| signoff/genbq_core.toml | analog | DRC, LVS and extraction of the core, and its centre frequency alone on bench phases (core_tone) |
| signoff/genbq_ota.toml | analog | DRC, LVS and extraction of the OTA, and the worse phase margin of both integrator loops |
| signoff/genbq_bias.toml | analog | DRC, LVS and extraction of the bias, and its start-up on the extraction (bias_drawn_startup) |
| signoff/genbq_clkgen.toml | analog | DRC, LVS and extraction of the clock generator, and its shortest non-overlap on the extraction (the project's own row, in signoff/genbq_clkgen.limits.toml) |
| signoff/genbq_macro.toml | analog | DRC, LVS, extraction and LEF of the macro, its area goal (at most 45,000 um2), and its power-down current on the extraction (macro_powerdown_current) |

`.ci/run` installs what these use, calls `make test` and prints its CPU time. Single benches
run at one corner with `signoff sim signoff/genbq.toml BENCH --corner tt`.

Recorded runs, too long for CI, are make targets whose results are kept in runs/:

| Target | Runs | Record |
|---|---|---|
| `make trim` | the trim procedure on the whole circuit at tt, then the tone at the codes' ends; writes benches/trim_codes.spice | runs/trim.md |
| `make layout-record` | the extracted coupling into the top-plate nets, and the MIM units drawn against extracted | runs/layout_genbq_core.md |
| `make ota-offset` | the drawn OTA with its fingers' stress terms at the three corners | runs/ota_offset.md |
| `make model-record` | the model at every corner: response from 100 Hz to 8 kHz, noise estimate, SNR at 20 mV | runs/model.md, runs/model_response.csv |
| `make crossings` | each block's shortest bench at the corners beyond the specification's three | runs/crossings.md |
| `make datasheet-figures` | start-up and operating point at tt; draws the datasheet's curves, the last two from the records of `make model-record` and `make trim` | runs/datasheet_runs.md, doc/figures/ |
| `make figures` | the layout picture, with the Python that has KLayout's module ($PYTHON_EXE) | doc/figures/genbq_core_layout.png |
| `make precision` | each clocked bench where its figure is worst, at its own tolerance and at reltol 1e-5, compared | runs/precision.md |
| `make benchmark` | start-up and tone at every corner; time points, Newton iterations and CPU time a clock period, added as a group | runs/benchmark.md |
| `make sheets` | the OTA, transmission-gate and bias sheets, redrawn with wires, against the same sheets at 8400530 with netgen and device by device, and the bias's split resistors simulated both ways | runs/sheets.md |

## Sequencer logic

rtl/genbq_seq.sv is tested in Icarus by benches/seq_tb.sv, which carries its own reference
model of the release (the third rising clock edge after arstn rises, reset held while arstn
is low, arstn falling at any clock phase) and checks rst and rstb after every event and sixteen
times a period, through directed cases and 400 seeded random resets. Once arstn has been low,
any unknown output counts as a failure; before the first reset the flops have no value, and
the bias holds ok low at power-up. scripts/seq_sim.py runs it for the seq_sim bench.

flow/seq_flow.py puts the synthesised netlist (build/seq/genbq_seq.v, the cells that the
transistor benches simulate) through the kit's stock OpenROAD flow on sky130hd with
CORNERS = slow fast, and times the routed result in OpenROAD at the slow and fast Liberty
files, cold and hot, with a 5 % derate. The flow is kept from buffering the ports, from
removing the clock buffer and from building a clock tree, so it adds only tap and fill cells,
which have no transistors (runs/seq_flow.md).

## Documents

- doc/design_review.rst: the findings of the plan's review and what covers each.
- doc/design_notes.md: design failures met on the way, with cause and fix.
- doc/datasheet.md: the datasheet, with every row's spread over the corners and samples.
- runs/: recorded runs and their CPU times (CI, trim, model, crossings, the extracted coupling and MIM units, the OTA's offset with stress terms, the own rows, the sequencer's leakage and flow, the datasheet's runs).
- doc/figures/: the datasheet's curves and the layout picture.
- signoff/pending: every row, part and planted fault not yet met or built, with its reason.
