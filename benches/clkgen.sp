genbq_clkgen block testbench
.param cload=50f
.csparam supply={vdd}
* Tighter reltol because at the default the slow delay-chain edges land several ns apart
* from one period to the next, which is the same order as the early lead.
.option reltol=1e-4

* RUNNING CLOCK
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 10n 10n 31.24u 62.5u)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_source en 1k
xdut vdd 0 clk en p1 p1b p2 p2b p1e p1eb p2e p2eb genbq_clkgen
cp1 p1 0 {cload}
cp1b p1b 0 {cload}
cp2 p2 0 {cload}
cp2b p2b 0 {cload}
cp1e p1e 0 {cload}
cp1eb p1eb 0 {cload}
cp2e p2e 0 {cload}
cp2eb p2eb 0 {cload}

* POWER-DOWN, CLOCK STOPPED LOW AND HIGH
* en falls while the clock still runs, and each clock stops one edge later.
ven_off en_off_source 0 pwl(0 0 2u 0 2.01u {vdd} 50u {vdd} 50.01u 0)
ren_off en_off_source en_off 1k
vclk_low clk_low_source 0 pwl(0 0 5u 0 5.01u {vdd} 36.25u {vdd} 36.26u 0 67.5u 0 67.51u {vdd} 98.75u {vdd} 98.76u 0)
rclk_low clk_low_source clk_low 1k
vclk_high clk_high_source 0 pwl(0 0 5u 0 5.01u {vdd} 36.25u {vdd} 36.26u 0 67.5u 0 67.51u {vdd} 98.75u {vdd} 98.76u 0 130u 0 130.01u {vdd})
rclk_high clk_high_source clk_high 1k

vvdd_low vdd_low 0 {vdd}
xoff_low vdd_low 0 clk_low en_off l1 l1b l2 l2b l1e l1eb l2e l2eb genbq_clkgen
cl1 l1 0 {cload}
cl1b l1b 0 {cload}
cl2 l2 0 {cload}
cl2b l2b 0 {cload}
cl1e l1e 0 {cload}
cl1eb l1eb 0 {cload}
cl2e l2e 0 {cload}
cl2eb l2eb 0 {cload}

vvdd_high vdd_high 0 {vdd}
xoff_high vdd_high 0 clk_high en_off h1 h1b h2 h2b h1e h1eb h2e h2eb genbq_clkgen
ch1 h1 0 {cload}
ch1b h1b 0 {cload}
ch2 h2 0 {cload}
ch2b h2b 0 {cload}
ch1e h1e 0 {cload}
ch1eb h1eb 0 {cload}
ch2e h2e 0 {cload}
ch2eb h2eb 0 {cload}

.control
set num_threads=1
save clk p1 p1b p2 p2b p1e p1eb p2e p2eb l1 l1b l2 l2b l1e l1eb l2e l2eb h1 h1b h2 h2b h1e h1eb h2e h2eb vvdd#branch vvdd_low#branch vvdd_high#branch
tran 1n 300u 0 20n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* PHASE TIMING
* Periods 2 and 3 give four transitions, alternately p2 to p1 (clk rising) and p1 to p2.
* Every meas goes to /dev/null, since its own "name = value" line would be read as a figure,
* and its result is unlet after use, since a failed meas would otherwise keep the last value.
set ending = p2
set ending_early = p2e
set ending_comp = p2b
set ending_early_comp = p2eb
set starting = p1
set starting_early = p1e
set starting_comp = p1b
set starting_early_comp = p1eb
let gap_min = 1
let gap_max = 0
let lead_min = 1
let clearance_min = 1
let skew_max = 0
let delay_max = 0
let ends = vector(4)
let starts = vector(4)
let skews = vector(4)
foreach edge 67.5e-6 98.75e-6 130e-6 161.25e-6
  meas tran clk_cross when v(clk)=$&half cross=1 td=$edge > /dev/null
  meas tran end_true when v($ending)=$&half fall=1 td=$edge > /dev/null
  meas tran end_early when v($ending_early)=$&half fall=1 td=$edge > /dev/null
  meas tran end_comp when v($ending_comp)=$&half rise=1 td=$edge > /dev/null
  meas tran end_early_comp when v($ending_early_comp)=$&half rise=1 td=$edge > /dev/null
  meas tran end_early_off when v($ending_early)=$&low fall=1 td=$edge > /dev/null
  meas tran end_true_leaves when v($ending)=$&high fall=1 td=$edge > /dev/null
  meas tran end_early_comp_off when v($ending_early_comp)=$&high rise=1 td=$edge > /dev/null
  meas tran end_comp_leaves when v($ending_comp)=$&low rise=1 td=$edge > /dev/null
  meas tran start_true when v($starting)=$&half rise=1 td=$edge > /dev/null
  meas tran start_early when v($starting_early)=$&half rise=1 td=$edge > /dev/null
  meas tran start_comp when v($starting_comp)=$&half fall=1 td=$edge > /dev/null
  meas tran start_early_comp when v($starting_early_comp)=$&half fall=1 td=$edge > /dev/null

  let ends[0] = end_true
  let ends[1] = end_early
  let ends[2] = end_comp
  let ends[3] = end_early_comp
  let starts[0] = start_true
  let starts[1] = start_early
  let starts[2] = start_comp
  let starts[3] = start_early_comp
  let gap = vecmin(starts) - vecmax(ends)
  let gap_min = (gap_min + gap - abs(gap_min - gap)) / 2
  let gap_max = (gap_max + gap + abs(gap_max - gap)) / 2

  let lead = end_true - end_early
  let lead_min = (lead_min + lead - abs(lead_min - lead)) / 2
  let lead = end_comp - end_early_comp
  let lead_min = (lead_min + lead - abs(lead_min - lead)) / 2

  * early switch fully off before the late one starts to open
  let clearance = end_true_leaves - end_early_off
  let clearance_min = (clearance_min + clearance - abs(clearance_min - clearance)) / 2
  let clearance = end_comp_leaves - end_early_comp_off
  let clearance_min = (clearance_min + clearance - abs(clearance_min - clearance)) / 2

  let skews[0] = abs(end_true - end_comp)
  let skews[1] = abs(end_early - end_early_comp)
  let skews[2] = abs(start_true - start_comp)
  let skews[3] = abs(start_early - start_early_comp)
  let skew_max = (skew_max + vecmax(skews) + abs(skew_max - vecmax(skews))) / 2

  let delay = vecmin(starts) - clk_cross
  let delay_max = (delay_max + delay + abs(delay_max - delay)) / 2

  unlet clk_cross end_true end_early end_comp end_early_comp end_early_off end_true_leaves end_early_comp_off end_comp_leaves start_true start_early start_comp start_early_comp

  set swap = $ending
  set ending = $starting
  set starting = $swap
  set swap = $ending_early
  set ending_early = $starting_early
  set starting_early = $swap
  set swap = $ending_comp
  set ending_comp = $starting_comp
  set starting_comp = $swap
  set swap = $ending_early_comp
  set ending_early_comp = $starting_early_comp
  set starting_early_comp = $swap
end

* SUPPLY CURRENT
meas tran i_running avg i(vvdd) from=67.5u to=192.5u > /dev/null
meas tran i_off_low avg i(vvdd_low) from=200u to=300u > /dev/null
meas tran i_off_high avg i(vvdd_high) from=200u to=300u > /dev/null

* POWER-DOWN LEVELS
* An output counts as wrong when it is more than a tenth of the supply from its disabled level.
let wrong_outputs = 0
foreach node l1 l2 l1e l2e h1 h2 h1e h2e
  meas tran level find v($node) at=300u > /dev/null
  let wrong_outputs = wrong_outputs + (abs(level) gt 0.1 * supply)
  unlet level
end
foreach node l1b l2b l1eb l2eb h1b h2b h1eb h2eb
  meas tran level find v($node) at=300u > /dev/null
  let wrong_outputs = wrong_outputs + (abs(supply - level) gt 0.1 * supply)
  unlet level
end

let nonoverlap_min_ns = gap_min * 1e9
let nonoverlap_max_ns = gap_max * 1e9
let early_lead_min_ns = lead_min * 1e9
let early_clearance_min_ns = clearance_min * 1e9
let complement_skew_max_ns = skew_max * 1e9
let phase_delay_max_ns = delay_max * 1e9
let iavg_ua = -i_running * 1e6
let off_na_clk_low = -i_off_low * 1e9
let off_na_clk_high = -i_off_high * 1e9
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_clearance_min_ns = $&early_clearance_min_ns"
echo "complement_skew_max_ns = $&complement_skew_max_ns"
echo "phase_delay_max_ns = $&phase_delay_max_ns"
echo "iavg_ua = $&iavg_ua"
echo "off_na_clk_low = $&off_na_clk_low"
echo "off_na_clk_high = $&off_na_clk_high"
echo "off_wrong_outputs = $&wrong_outputs"
rusage time
.endc
.end
