# genbq datasheet

genbq is a switched-capacitor bandpass biquad on SKY130 that selects a 3.4 kHz wake-up tone
for a duty-cycled wake-up radio. It passes the tone at Q = 5 with a peak gain of 10 (20 dB),
starts within 0.95 ms of enable and draws at most 1.6 nA at 85 C when disabled. Two stray-insensitive
integrators form an LDI loop clocked at 16 kHz. Every branch capacitor is switched on both
plates, so the parasitics of the MIM plates and the switch junctions never reach an
integrating capacitor. f0 and Q are trimmed once in production through two 4-bit codes on
pins, and the codes are then held.

The realised transfer function, from vin to vout sampled at the end of p1, is

    H(z) = K3 z^-1 (1 - z^-1) / [(1 + K6) - (2 + K6 - K4 K5) z^-1 + z^-2]

with K3 = 2.40, K4 K5 = 1.750 and K6 = 0.301 at codes 8/8 (CA = CB = 1.932 pF of 20 units of
96.6 fF). The f0 code adds 37.85 fF units to C4, and the Q code adds 15.02 fF units to C6.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vmid | input | 0.9 V mid-rail from the system, the analog ground of both integrators |
| vin | input | signal, referred to vmid |
| vout | output | filtered signal, valid at the end of p1 (the phase when clk is high) |
| clk | input | 16 kHz, 50 % duty; the rising edge starts p1 |
| en | input | high enables; low powers everything down and resets both integrators |
| f0_trim[3:0] | input | f0 code, 0 to 15; f0 rises with the code |
| q_trim[3:0] | input | Q code, 0 to 15; Q falls as the code rises |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 16 kHz, 50 % duty, edges of 10 ns or faster |
| vmid | 0.9 V, source resistance up to 1 kOhm |
| Input | 20 mV peak at 3.4 kHz for the rows below, through up to 10 kOhm |
| Load on vout | the next stage's sampling capacitor, about 2 pF (a 31.47 um cap_mim_m3_1) |
| Trim codes | held on the pins at the values that the production trim picks |

Every row was simulated over three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low),
and for the rows that name them with five mismatch samples at each corner.

## Macro

genbq is one drawn macro of 156.79 x 283.3 um (44,419 um2). Magic writes its LEF abstract from
the drawn cell (build/layout/genbq.lef, built by `make`). Every port is a pin on the edge:

| Pin | Edge | Layer | Position from the lower-left corner (um) |
|---|---|---|---|
| vdd | left | metal3 | y 0.5 |
| vss | left | metal3 | y 1.3 |
| q_trim[3:0] | left | metal3 | y 58.4, 59.2, 60.0, 60.8 |
| f0_trim[3:0] | left | metal3 | y 61.6, 62.4, 63.2, 64.0 |
| vmid | left | metal3 | y 64.8 |
| vin | right | metal3 | y 119.1 |
| vout | right | metal3 | y 119.8 |
| clk | bottom | metal2 | x 120.7 |
| en | bottom | metal2 | x 128.7 |

## Power-up

The following orders are verified by the start-up benches at every corner. Start-up is
counted from enable, or from the later of vdd and vmid at their values, to the later of the
reset release and the output's last entry into a 2 mV band about its operating point.

| Case | Bench |
|---|---|
| vdd and vmid present, en raised | startup (locked row startup) |
| en tied high, vdd ramped in 1 us and in 1 ms, vmid applied in 10 us once vdd is up | startup_ramp (own row startup_supply_ramp) |
| en tied high, vdd up at once, vmid applied 1 ms later | startup_ramp (own row startup_vmid_late) |
| en tied high, vdd up at once, vmid ramped from 0 V over 1 ms and over 5 ms | startup_ramp (own row startup_vmid_ramp) |

vmid and vin must follow vdd, because vmid on a transmission gate forward-biases the pfet's
well while vdd is low. The bias holds the integrators in reset until its own current is up
and vmid exceeds 0.40 of vdd, and the sequencer then releases them on the third rising clock
edge.

![Start-up from enable](figures/genbq_startup.png)

## Performance

Every row of the specification and the project's own rows, over the three corners and, where
a row has them, five mismatch samples at each. The table was written by
`python3 scripts/datasheet_table.py build/signoff --run ...` from the values of the CI run.
Whole circuit means every analog block (the core with both OTAs, every switch and the
capacitor arrays, the bias and the clock generator) as the extraction of its layout, with the
sequencer as its kit cells' layouts, extracted.
Every row is met.

| Row | Limit | Min | Typical | Max | Unit | From |
|---|---|---|---|---|---|---|
| `f0` | 3,332 to 3,468 | 3,396 | 3,398 | 3,399 | Hz | whole circuit, every analog block extracted |
| `q` | 4.5 to 5.5 | 4.96 | 5.01 | 5.057 |  | whole circuit, every analog block extracted |
| `peak_gain` | 19 to 21 | 19.97 | 20.07 | 20.17 | dB | whole circuit, every analog block extracted |
| `startup` | at most 2.5 | 0.1989 | 0.5738 | 0.9489 | ms | whole circuit, every analog block extracted |
| `enabled_power` | at most 30 | 19.72 | 19.72 | 19.72 | uW | whole circuit, every analog block extracted |
| `powerdown_current` | at most 100 | 0.4575 |  | 1.651 | nA | whole circuit, every analog block extracted |
| `thd` (stretch) | at most -60 | -84.19 | -84.19 | -84.19 | dBc | whole circuit, every analog block extracted |
| `function_typical` | at least 12 | 19.05 | 19.05 | 19.05 | dB | whole circuit, every analog block extracted |
| `function` | at least 12 | 18.99 | 19.05 | 19.13 | dB | whole circuit, every analog block extracted |
| `stability_integrator1` | at least 60 | 75.27 | 75.77 | 76.41 | deg | drawn OTA, extracted loads |
| `stability_integrator2` | at least 60 | 85.69 | 86.84 | 92.31 | deg | drawn OTA, extracted loads |
| `bias_startup` | at most 50 | 0.307 | 0.7839 | 1.236 | us | drawn bias and OTAs, extracted |
| `model_f0` | -1 to 1 | 0.02078 | 0.02912 | 0.06754 | % | model against the extracted core |
| `logic_bench` | at most 0 | 0 | 0 | 0 |  | RTL in Icarus |
| `logic_reset` | at most 0 | 0 | 0 | 0 |  | RTL in Icarus |
| `logic_route` | at most 0 | 0 | 0 | 0 |  | OpenROAD flow |
| `logic_slack_slow` | at least 0 | 0.9176 | 0.9176 | 0.9176 | ns | OpenROAD flow |
| `logic_slack_fast` | at least 0 | 0.3905 | 0.3905 | 0.3905 | ns | OpenROAD flow |
| `clkgen_nonoverlap_min` | at least 20 | 41.2 | 51.84 | 75.46 | ns | drawn clock generator, extracted |
| `clkgen_nonoverlap_max` | at most 1,000 | 41.34 | 52 | 75.7 | ns | drawn clock generator, extracted |
| `clkgen_early_clearance` | at least 5 | 13.47 | 16.6 | 22.31 | ns | drawn clock generator, extracted |
| `clkgen_complement_skew` | at most 2 | 0.4 | 0.5 | 0.52 | ns | drawn clock generator, extracted |
| `clkgen_off_in_powerdown` | at most 0 | 0 | 0 | 0 |  | drawn clock generator, extracted |
| `ota_gain_low_swing` | at least 66 | 75.66 | 77.64 | 78.24 | dB | drawn OTA, extracted |
| `ota_gain_high_swing` | at least 66 | 72.07 | 75.36 | 76.73 | dB | drawn OTA, extracted |
| `ota_settling` | at most 10 | 5.587 | 5.885 | 6.219 | us | drawn OTA, extracted |
| `tg_on_resistance` | at most 50 | 2.828 | 5.44 | 20.47 | kOhm | schematic |
| `startup_supply_ramp` | at most 2.5 | 0.2079 |  | 0.209 | ms | whole circuit, every analog block extracted |
| `startup_vmid_late` | at most 2.5 | 0.2079 |  | 0.208 | ms | whole circuit, every analog block extracted |
| `startup_vmid_ramp` | at most 2.5 | 0.08032 |  | 0.2279 | ms | whole circuit, every analog block extracted |
| `loop_dc_point` | at most 20 | 0.03519 | 0.03519 | 2.839 | mV | drawn OTA, extracted loads |
| `bias_supply_ramp` | at least 1 | 1 | 1 | 1 |  | drawn bias and OTAs, extracted |
| `bias_en_before_vdd` | at least 1 | 1 | 1 | 1 |  | drawn bias and OTAs, extracted |
| `bias_ok_needs_vmid` | at most 0.15 | 0.0005716 | 0.0006533 | 0.0008124 | V | drawn bias and OTAs, extracted |
| `bias_vmid_threshold` | 0.35 to 0.45 | 0.4042 | 0.4043 | 0.4043 |  | drawn bias and OTAs, extracted |
| `bias_vmid_hysteresis` | at least 50 | 132.9 | 138.9 | 147.5 | mV | drawn bias and OTAs, extracted |
| `core_f0` | 3,332 to 3,468 | 3,396 | 3,398 | 3,398 | Hz | extracted core alone |
| `ota_stability` | at least 60 | 75.27 | 75.77 | 76.41 | deg | drawn OTA, extracted loads |
| `bias_drawn_startup` | at most 50 | 0.307 | 0.7839 | 1.236 | us | drawn bias and OTAs, extracted |
| `clkgen_drawn_nonoverlap` | at least 20 | 41.2 | 51.84 | 75.46 | ns | drawn clock generator, extracted |


Figures from the CI run of commit 5d2d419 (runs/ci_5d2d419.md). Typical is the value at tt without mismatch, or the mean of the five tt samples where the row has samples, and is left empty where the row has several conditions at tt.

`bias_vmid_hysteresis` is the difference of the vmid at which ok rises and the vmid at which it
falls again while the bias bench ramps vmid from 0 to 0.9 V and back, each way in 80 us through
1 kOhm (about 11 mV/us). At that rate the detector's delay adds to both trip points, so the
figure is larger than the static hysteresis, which was not measured.

## Trim

The tester applies the 3.4 kHz tone at 27 C and 1.8 V, takes the tone at each falling clk edge
and vout 0.5 us before that edge, and fits the pole pair of H(z) at codes 8/8 to the samples
from 0.25 ms after en rises. genbq/trim.py scales the capacitor-ratio tables of
K4 K5 (f0 code) and K6 (Q code) through that reading, picks the f0 code, then the Q code at
that f0 code, and measures once more to confirm. The recorded run on the whole circuit with
the core extracted at tt (runs/trim.md, commit da6f126) kept the design-centre codes.

| Code | Value | Reading at the codes, tt, extracted core |
|---|---|---|
| f0_trim[3:0] | 8 (1000) | f0 3398.3 Hz, Q 5.003, peak gain 20.06 dB |
| q_trim[3:0] | 8 (1000) | |

On the model, the procedure brings 179 of 180 seeded cases (60 drawn at each corner's OTA gain,
every branch off by up to 3 %) within 0.5 % of 3400 Hz and 3 % of Q = 5 (tests/test_trim.py).
The miss ends at f0 +0.50 %, where the f0 step from code 7 to 8 is 1.11 %. With K4 K5 12 % low,
f0 lies past the top of the f0 trim range and ends 1.6 to 1.7 % low at code 15.

The codes move f0 and Q as the capacitor tables say. The response of the whole circuit at
the ends of each code, with the other code held:

| f0 code | Q code | f0 (Hz) | Q | Capacitor tables, f0 (Hz) and Q |
|---|---|---|---|---|
| 0 | 8 | 3161.0 | 4.659 | 3161.7, 4.657 |
| 15 | 8 | 3601.5 | 5.297 | 3600.9, 5.299 |
| 8 | 0 | 3448.3 | 6.258 | 3448.1, 6.253 |
| 8 | 15 | 3357.2 | 4.264 | 3357.4, 4.266 |

The tables are the capacitor ratios scaled through the reading at 8/8, as the procedure uses
them (runs/trim.md).

![Response at the ends of each trim code](figures/genbq_trim_ends.png)

## Response

![Magnitude response](figures/genbq_response.png)

The model takes the capacitors of the extracted core, with each unit's capacitance at the
corner, and the OTA's DC gain and settling at the corner. Its f0 agrees with the extracted
core's to within 0.07 % at every corner (runs/model.md).

## Noise

The output noise is an estimate from the model, because ngspice has no periodic noise analysis
and its devices are silent in transient (runs/model.md). Each switched capacitor samples the
larger of kT/C and its .noise variance between two closed transmission gates. With the kit's lvt
switches .noise gives 0.66 to 0.84 of kT/C, so kT/C is taken. Each OTA's noise is its .noise on
its phase's capacitors:

- OTA1's noise reaches Int1 through C4 and, at the same instant, Int2 through C5, with the
  covariance that .noise gives between vg1 and v1.
- OTA2's noise on its integrating phase leaves with C3 and C5.
- OTA2's noise while it holds reaches the output sample and, through C4, Int1.

Each is shaped to vout by its own transfer function.

| Corner | Output noise (uV rms, estimate) | Signal at 20 mV peak in (mV rms) | SNR (dB, estimate) |
|---|---|---|---|
| tt | 392 | 142.5 | 51.2 |
| slow_cold | 332 | 141.0 | 52.6 |
| fast_hot | 455 | 143.9 | 50.0 |

OTA2 on its integrating phase is the largest single share (213 uV rms at tt), then OTA1
(179 uV rms) and OTA2 while it holds (156 uV rms).

## Area

| Cell | Area |
|---|---|
| genbq (the macro: every block below and the top wires) | 44,419 um2 (156.79 x 283.3 um) |
| genbq_core (both OTAs, every switch, the capacitor arrays) | 34,149 um2 |
| genbq_ota (each of the two in the core) | 2,648 um2 |
| genbq_bias | 4,711 um2 |
| genbq_clkgen | 1,403.9 um2 |
| genbq_seq (the sequencer, routed by the kit's OpenROAD flow) | 247.7 um2 (10.12 x 24.48 um die) |

The areas of the macro, the core, the OTA, the bias and the clock generator are those that
signoff printed in the CI run of commit 23eb5c4 (runs/ci_23eb5c4.md). The sequencer's is the
die that its flow configuration sets (flow/config.mk, runs/seq_flow.md), which signoff does not
print.

![Layout of genbq_core](figures/genbq_core_layout.png)

## Clock phases

![Clock phases](figures/genbq_phases.png)

The clock generator makes two pairs of non-overlapping phases from clk. In each pair the
early phase (p1e, p2e) falls about 16 ns before its late phase, so the virtual-ground switches
open first. The non-overlap gap at half the supply is about 46 ns at tt (README, Clock phases).
