# Design notes

Design failures met on the way, with their cause and fix. Each was found in simulation of
the schematic at tt unless it says otherwise.

## Sequencer and its simulation

- **Flops latched on the falling clock edge.** The bench clock has 10 ns edges, far slower
  than the input transitions that sky130_fd_sc_hd is characterised for, and the master and
  slave latches of dfrtp_1 were transparent together for part of the edge. The sequencer
  now buffers its clock through a kit clkbuf_1, instantiated in the RTL.
- **Flops lost their state between clock edges in ngspice.** Several causes were found in
  turn. The kit's cell netlists carry no junction areas or wiring; the cells are now
  simulated as their layouts, extracted. ngspice sets no breakpoints in the repeated part of
  a `pwl ... r=0` source, so from the second period on one time step crossed a whole 10 ns
  clock edge; the bench clock is now written out period by period, with each edge in 40
  segments. The trapezoidal rule rang on the latch nodes at long steps; every simulation
  uses Gear integration. After that a closed latch still jumped to its other stable state
  within one step, with every input of the flop steady (seen in 7 of 16 tone runs of the
  first CI run). The latch nodes hold almost no charge, so at each time point the solver can
  settle them in either state. Tighter tolerances (reltol 1e-4, abstol 1e-14, vntol 1e-7)
  stopped it: 12 of 12 tone runs at tt and slow_cold with five samples each kept their
  state. They cost about 1.5 times the run time, and the THD figure, which had been limited
  by the solver's accuracy, reads about 14 dB lower. KLU and a step cap of 0.25 us alone did
  not help; a 50 ns cap did but tripled the time. The clocked benches keep the 0.25 us cap.
  Every post script fails a run whose integrator reset is released more than once, so a
  flip can't pass unseen.
- **Measures evaluated twice.** signoff's run evaluates `.meas` cards a second time, where
  `param` measures fail. Derived figures are computed in `.control` or in the Python posts.

## Loop bench

- **DC point off by 29 to 57 mV at the extreme corners.** The bench-only 10 GOhm across each
  integrating capacitor turned picoamps of junction leakage and ngspice's gmin into tens of
  millivolts at the virtual ground (0.1 mV at tt). 1 GOhm puts the DC pole near 80 Hz, four
  decades below the loop crossovers, and holds every output within 3 mV of vmid.

## Bias

- **Ringing probe currents.** With trapezoidal integration the output currents swung by
  13 % from step to step, which moved the last entry into the band to the end of the run.
  Gear integration fixed it.
- **Model length limit.** A pfet with L = 50 um has no model bin (continuous models stop at
  20 um). Long pull-ups are series stacks of L = 20 um devices.
- **Start-up pull-up current.** A pull-up gated only by en drew 135 nA at tt. Its gates now
  sit on the nfet mirror's gate, so it draws 24 nA once the bias runs.
- **vmid detector copy too large.** A W = 0.42, L = 4 pfet copied 0.24 uA instead of 0.1 uA
  (narrow-width effect). L = 10 gives 0.10 to 0.115 uA.

## OTA

- **First cut in triode.** The pfet threshold near 1.0 V left the folding sources and the
  nfet mirror in triode with the first cascode bias diodes (59.5 dB). Longer, weaker bias
  diodes fixed it.
- **Power-down operating point singular at slow_cold.** A single L = 20 um diode at the top
  of its model bin made the matrix singular with en low at -40 C. It is split into series
  devices of 15 um or less.
- **Bias ratios drifting by 15 % over corners.** The kit scales its corner threshold shift
  with the whole instance's width, so a narrow sink did not track a wide multi-finger
  reference. Every ratio-setting nfet is an identical 2 um unit.
- **Fold current fragile.** It is the folding-source current less half the tail, so 5 % on
  the source gave 25 % on the fold, and light-load margin fell to 65 deg at fast_hot.
  Matched units, a 2-finger reference and 28-finger sources hold it at 0.36 to 0.41 uA.
- **Gain at a 1.2 V output fell to 49 dB at fast_hot and 1.62 V.** The long regular-Vt
  cascode bias diode drifted by 0.2 V. An hvt diode in moderate inversion fixed it (70.4 dB
  worst found).
- **Phase margin tied to input-pair width.** W = 60 cost 7 deg at fast_hot through the
  folding-node capacitance. W = 30, L = 2 keeps the area for offset.

## Clock generator

- **Complement skew up to 4 ns.** One inverter fed both a phase driver and the inverter of
  its complement straight off the slow delay chain. An extra stage before the split
  sharpens the edge; skew is now 0.5 ns or less.
- **Skew growing with load.** Drivers with the pfet twice the nfet skewed outputs by several
  ns into 150 fF at slow_cold. The pfet is now four times the nfet.
- **Timing moving from period to period.** At ngspice's default tolerance the slow delay
  chain's edges landed up to 7 ns apart between periods. The block bench sets reltol 1e-4.

## vmid detector

- **Threshold at 0.5 to 0.7 V, no hysteresis.** The first detector let an nfet with its gate
  on vmid outvote a 0.1 uA copy of the bias current, so it tripped at the nfet's threshold,
  which tracks neither vdd nor the corner, and it crossed slowly. With vmid ramped behind vdd
  the reset was released at about 0.55 V, and ok sat mid-rail for about a clock period on the
  sequencer's asynchronous reset. vmid is now compared with 0.4 of vdd from a divider of ten
  equal res_high_po units (about 3 MOhm, 0.6 uA at 1.8 V, cut by a pfet when disabled). The
  comparator is an lvt nfet pair on a 0.125 uA copy of the beta multiplier's nfet, with a
  pfet mirror load. Once vmid is seen, an nfet shorts the bottom unit and the tap falls to
  3/9 of vdd. The bias bench ramps vmid up and down and finds ok rising at 0.401 to 0.402 of
  vdd, 123 to 141 mV of hysteresis and a 10 to 90 % rise of ok within 0.08 us over the three
  corners (runs/own_rows.md). The detector adds about 1.2 uW to the enabled power.
- **ok at the enable edge.** With en low the old detector held its output low, which reads
  as vmid present, so ok depended on start alone at the enable edge. The comparator output
  is now held high (vmid absent) while disabled, and ok rises only once the comparator has
  seen vmid.

## Measurements

- **Start-up timed before the release.** The settle search began at the en edge. While the
  reset holds the output at vmid plus the offset, every sample lies in the 2 mV band, so a
  release step under 2 mV passed however late the release came. The search now starts at the
  release, and the figure runs to the later of the release and the last entry into the band.
  The post also fails a run whose reset changes again after the release, or whose release
  does not come on the third rising clock edge after ok, and prints both counts.
- **THD read during the build-up.** The harmonics came from the residual of the H(z) fit
  over the whole record, against the steady fundamental, while the output was still
  building up. THD is now fitted on whole tone cycles that start more than 5 tau after the
  release. Even there about 0.7 % of the start transient is left, and on its own it put the
  harmonic fit's floor near -65 dBc, so the fit carries a sinusoid that decays with the
  fitted pole. Eleven tone cycles left only two whole cycles after 5 tau, so the tone now
  stops after 14 cycles (five whole cycles in the window, 0.88 ms of ring-down for the fit).
