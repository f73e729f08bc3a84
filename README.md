# MOIRL

MOIRL is the receive-timing slice of a 2 Gb/s single-ended die-to-die link between chiplets on an organic
package, in SKY130 at 1.8 V ±5 % from -40 to 125 °C. Every data wire has its own bang-bang CDR: a
current-mode phase interpolator (PI) places the data and edge samplers in the eye, steered by a
second-order digital loop. A 1 GHz quadrature clock is forwarded beside the data. The loop's gains are set
from the loop latency measured in the RTL and the PI's own delay, with the delay-aware phase margin
PM = arctan(2ζF) − F·ωn·((M + 0.5)·T + t_PI) (Bergmans, "Effect of loop delay on phase margin of first-order
and second-order control loops", Section IV). A part does not know its corner, so one gain set, the reset
value of the logic's GAINS register, serves every corner; it is chosen where the PI's local step, and so
the loop gain, is highest.

In ngspice the slice is one data wire and the forwarded-clock path, with the two neighbouring wires as
bench sources. The logic and the model are 16 wires wide.

```
 PRBS7 2 Gb/s - tx_sst - pad_esd = channel = pad_esd - rx_term -+- slicer D0 (clk_d)  - demux4 -+
 neighbours ==== (bench PRBS, 50 ohm)   12 mm, 3 coupled         |  slicer D1 (clk_db) - demux4 -+- d[7:0], e[7:0]
                                                    vref_div ----+  slicer E0 (clk_e)  - demux4 -+   at 250 MHz
                                                                 +  slicer E1 (clk_eb) - demux4 -+   to the RTL
 1 GHz I - tx_sst - pad_esd = channel = pad_esd - rx_term - clk_rx -+
 1 GHz Q - tx_sst - pad_esd = channel = pad_esd - rx_term - clk_rx -+- pi - clk_d, clk_db, clk_e, clk_eb
                                             bench bias 100 uA -----+        clk_d - rxdiv - frame, rxclk_250
```

## Results

Every row of the specification, with the figure that judges it at tt_025C_1v80, ss_125C_1v71 and
ff_n40C_1v89, all from one run: the CI run of commit 8a22647 on 2026-12-23,
`HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone (39.3 minutes on 8 cores, 230 CPU-minutes
from /proc/stat; `make test` runs `signoff run` on signoff/moirl.toml and, beside it, signoff/pi.toml).
The lane and every bench run the PI's third version (blocks/pi.sp) on its schematic with estimated wire
loads; it is not drawn yet, so the PI rows judge the schematic and not an extracted layout (pi_layout in
signoff/pending). The model's figures come from block simulations made in the same run at the same corner,
and the lane and the blocks bench run at the termination and PI codes that the logic (moirl_rx in Icarus,
at its reset gains) found on that corner's model. Pending rows stand in [signoff/pending](signoff/pending)
with their reason, and the verdict of that run is SIGNOFF OPEN for both configurations, with every planted fault caught. The lane carries 127 bits of PRBS7, which
proves no error rate.

| Row | Figure (source) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| termination | blocks.term_ohm (schematic, logic's codes) | 45 to 55 ohm | 52.1 | 52.3 | 51.8 | met |
| return loss, 50 MHz to 2 GHz | blocks.return_loss_db (schematic, logic's codes) | at least 15 dB | 20.2 | 19.7 | 20.8 | met |
| eye height at the pad | lane.eye_height_mv (schematic) | at least 300 mV | 577 | 577 | 636 | met |
| eye width at the pad | lane.eye_width_ui (schematic) | at least 0.65 UI | 0.964 | 0.975 | 0.977 | met |
| PRBS7 at typical | lane.bits_correct (schematic) | 127 of 127 | 127 | | | met |
| PRBS7 at every corner | lane.bits_correct (schematic) | 127 of 127 | 127 | 127 | 127 | met |
| energy | lane.energy_pj_per_bit (schematic) | at most 40 pJ/bit | 19.19 | | | met |
| model eye height against the lane | lane.eye_height_error_pct (model against schematic) | at most 20 % | 0.38 | 0.12 | 0.47 | met |
| model eye width against the lane | lane.eye_width_error_pct (model against schematic) | at most 20 % | 0.46 | 0.32 | 0.45 | met |
| PI monotonic | pi.monotonic (third PI, schematic) | 1 | 1 | 1 | 1 | met on the schematic at tt, ss and ff; the schematic does not settle at ss -40 °C 1.71 V (crossing_ss_cold_pi); pending on the layout (pi_layout) |
| PI smallest step | pi.step_min_ps (third PI, schematic) | at least 6 ps | 10.51 | 7.56 | 12.93 | met on the schematic at tt, ss and ff; the schematic does not settle at ss -40 °C 1.71 V (crossing_ss_cold_pi); pending on the layout (pi_layout) |
| PI largest step | pi.step_max_ps (third PI, schematic) | at most 30 ps | 18.78 | 19.18 | 19.02 | met on the schematic at tt, ss and ff; the schematic does not settle at ss -40 °C 1.71 V (crossing_ss_cold_pi); pending on the layout (pi_layout) |
| slicer resolution, 20 mV | slicer.resolve_ps (schematic) | at most 350 ps at ss | | 244 | | met |
| slicer offset, 20 samples | slicer.offset_mv (schematic) | reported (stretch) | 5.65 | | | sigma of 20 samples, stretch |
| loop phase margin at the measured latency | blocks.phase_margin_deg (model, reset gains) | at least 50 deg | 54.2 | 53.4 | 54.1 | met |
| training time | blocks.training_us (logic on the model) | at most 10 us | 6.28 | 6.28 | 6.28 | met |
| tracking, 200 ppm ramp | blocks.tracking_error_ui (model, reset gains) | at most 0.15 UI | 0.094 | 0.102 | 0.096 | met |
| timing margin at 1e-12 | blocks.timing_margin_ui (model estimate) | at least 0.3 UI (stretch) | | | | bathtub not built (stretch), pending |
| logic bench failures | rtl.failures (logic on the model) | 0 | 0 | | | met |
| logic bench cases | rtl.cases (logic on the model) | at least 6 | 10 | | | met |
| setup slack | flow.setup_slack_ns | at least 0 ns | | | | pending: no flow yet |
| hold slack | flow.hold_slack_ns | at least 0 ns | | | | pending: no flow yet |
| route violations | flow.route_violations | 0 | | | | pending: no flow yet |

The project adds its own rows, for cases found in the design reviews:

| Row | Figure (source) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| demux bit map, 20 mV and 450 mV | demux.bits_wrong (schematic) | 0 of 160 | 0 | 0 | 0 | met |
| lane's vote zero from the logic's code | lane.vote_zero_steps (schematic against the model's code) | -4 to 4 PI steps | +0.20 | +0.38 | -0.44 | met |
| lane's vote sign four codes either side | lane.vote_sign_ok (schematic) | 1 | 1 | 1 | 1 | met |
| clock receiver duty cycle | clkpath.duty_pct (schematic) | 49 to 51 % | 50.18 | 50.18 | 49.89 | met |
| clock receiver skew | clkpath.skew_ps (schematic) | at most 5 ps | 2.46 | 2.94 | 0.59 | met |
| clock receiver start-up | clkpath.startup_ns (schematic) | at most 20 ns | 11.2 | 16.8 | 10.6 | met |
| PI settled 1 ns after a code change | pi.settle_ps (third PI, schematic) | at most 2 ps | 1.14 | 2.27 | 1.02 | missed at ss, pending (pi_settle) |
| PI duty at every code | pi.duty_pct (third PI, schematic) | 49 to 51 % | 49.77 | 50.63 | 49.35 | met |
| termination's pull-down half at code 63 | term_reach.dn_ohm (schematic) | at most 100 ohm | 70.1 | 86.9 | 57.6 | met |
| termination's pull-up half at code 63 | term_reach.up_ohm (schematic) | at most 100 ohm | 77.2 | 88.8 | 66.4 | met |

The PI bench also gives, at tt / ss / ff: the PI's delay in the loop t_PI 961 / 1237 / 742 ps, of
which 613 / 777 / 463 ps are the PI's own and the rest the code register and its wire, the duty over
ten whole cycles 50.13 / 50.57 / 49.37 % (output farthest from 50 %), and the PI's power
8.61 / 7.91 / 9.38 mW, against 8.5 mW at tt (pi_power in signoff/pending). The worst reading 1 ns
after a code change at ss is a step down across a sign-flip code (2.27 ps, and 1.60 ps for the steps
up), so pi_settle misses at ss by 0.27 ps; three attempts at the row are recorded in signoff/pending.

The loop runs at the reset gains kp 39 and ki 28, which model/gains.py chose from blocks bench runs
at the three corners and at the crossings where the PI settles, made outside CI on 2026-12-23
(model/gains_inputs.json). In this run they give a phase margin of 54.2 / 53.4 / 54.1° and a tracking
error of 0.094 / 0.102 / 0.096 UI, at a damping of 1.59 / 1.61 / 1.61 and ωnT of 0.0358 / 0.0362 / 0.0360.
The loop latency M is 3.977 / 3.989 / 3.969 word clocks and, with t_PI, the loop delay
4.097 / 4.144 / 4.062 word clocks.
The codes that the logic found, termination up and down and the lane wire's PI code: 32, 31, 3 at tt;
44, 46, 8 at ss; 21, 20, 57 at ff. The calibration range in ohms of the reference resistor at ±24 mV of
comparator offset (blocks bench, model.plant.calibration_range) is 75.2 to 167.5 at tt, 87.8 to 197.7 at
ss and 63.7 to 141.9 at ff. In the lane's compare window clk_d and clk_db stay within 49.73 to 50.51 %
at tt, 49.34 to 50.95 % at ss and 49.16 to 50.26 % at ff, against the lane's clock window of 49 to 51 %
(lane_clock_window in signoff/pending).

### Crossed corners

Each block's shortest bench also runs, outside CI, at the crossings of the specification's ranges and
with the passives against the transistors (`make crossings`, benches/crossings.toml, one run of each
bench on 2026-12-23 on the schematics of 8a22647; the blocks bench at the reset gains kp 39 and ki 28).
The sign-off corners are unchanged. Where a bench gives no figure the cell says why.

| Row | ss -40 °C 1.71 V | ff 125 °C 1.71 V | ss 125 °C 1.71 V, low R and C | ff -40 °C 1.89 V, high R and C |
|---|---|---|---|---|
| slicer resolution, 20 mV (at most 350 ps) | 265 | 174 | 244 | 139 |
| demux bits wrong (0) | 0 | 0 | 0 | 0 |
| clock receiver duty (49 to 51 %) | 50.10 | 50.14 | 49.81 | 50.24 |
| clock receiver skew (at most 5 ps) | 4.50 | 2.24 | 3.11 | 2.49 |
| clock receiver start-up (at most 20 ns) | 16.3 | 8.1 | 12.8 | 14.6 |
| termination half at code 63, down / up (at most 100 ohm) | 75.0 / 92.8 | 68.5 / 71.4 | 73.8 / 76.9 | 73.2 / 78.2 |
| termination (45 to 55 ohm) | stopped: no PI table | 52.7 | 53.4 | 51.3 |
| return loss (at least 15 dB) | stopped: no PI table | 20.2 | 18.9 | 21.4 |
| PI steps (6 to 30 ps) | no table | 9.09 to 18.74 | 6.74 to 20.58 | no table (one hold 0.507 ps) |
| PI duty (49 to 51 %) | 48.86 over ten cycles | 50.25 | 50.36 | 49.32 over ten cycles |
| PI settle (at most 2 ps) | no table | 1.43 | 1.78 | no table |
| phase margin (at least 50 deg) | stopped: no PI table | 54.6 | 51.4 | 55.9 |
| tracking error (at most 0.15 UI) | stopped: no PI table | 0.104 | 0.109 | 0.083 |

Before the mends, on ea0fcd5, the slicer repeated its last decision at ss -40 °C (10 of 160 demux bits
wrong), the termination replica's switches were off at mid-supply there, the clock receiver's skew was
12.9, 5.3 and 5.6 ps at the cold crossing and the two passive crossings, and the phase margin at ss with
low R and C was 49.4°. The PI's misses stand in signoff/pending (crossing_ss_cold_pi and
crossing_ff_rc_high_pi). The lane's clock path from rest settles at the PI's outputs in 15.9 ns at
ff 125 °C 1.71 V, but at ss -40 °C 1.71 V clk_d is still at 48.2 % at 44 ns, so the lane has not run there.

### The drawn PI

The drawn PI is still the second version. The PI's second version (blocks/pi2.sp) keeps both pairs of every unit biased and steers only their drain
currents onto one bus for each axis; a crossing of four switches on each bus sets the axis's sign, so the
shaped clocks are never switched and its input load does not depend on the code. It shapes the clocks on
drawn MIM capacitors behind low-resistance dividers, and converts to CMOS through DC-coupled limiting
stages without a latch, with a slow duty loop on each output. It is drawn by layout/pi.py, a klayout.db
script that places and wires every kit device from the kit's layers (doc/plots/pi_layout.png, made by the
script). signoff/pi.toml (kind analog) signs the drawing off with the kit's KLayout DRC deck and Magic, an
LVS match by Netgen and a C-only extraction. In one `signoff run signoff/pi.toml` on 2026-12-21 with the
committed schematic and script (CI repeats it):

| Check or row | Figure | Limit | Status |
|---|---|---|---|
| DRC, KLayout deck and Magic | no violation | no error | met |
| LVS against blocks/pi2.sp | 811 devices and 47 ports match | match | met |
| extraction (C only) | wiring 4838 fF | | met |
| area | 40 251 um2 | at most 5000 um2 (the architecture's budget) | missed, pending (pi:spec:area) |
| duty of the extracted PI alone, codes 0 and 16, last ten cycles of 80 ns from rest | 50.20 / 49.71 / 49.03 % at tt / ss / ff (output farthest from 50 %) | 49 to 51 % | met |
| planted layout fault (mirrored unit strips with their gates in the old order) | caught by LVS | caught | met |

The PI bench (benches/pi2.sp, fed by the clock receiver, from rest; each code held for one word
clock, 8 ns, as the loop holds it, and read in its seventh nanosecond) on the extraction that
`signoff extract signoff/pi.toml pi` writes (`make pi-extracted`, one run a corner outside CI on
2026-12-21, 10 392 CPU-seconds for the three): a monotonic table at every corner, with steps of
6.00 to 22.70 ps at tt, 4.60 to 23.40 ps at ss and 5.90 to 20.00 ps at ff. pi_monotonic and
pi_step_max would be met on the extraction at every corner; pi_step_min is missed at ss and ff, where
the step into a new quadrant is the smallest. The static duty before the walk is 50.20 / 49.73 /
49.01 % at tt / ss / ff. In the first nanosecond after a code change a phase is up to 17.2 / 35.6 /
13.3 ps off the value it settles to (read 2 ns after each change, the tables were not monotonic; see
doc/design_notes.rst). Its duty loops sit inside the CDR loop and its extracted walk costs about 58
CPU-minutes a corner, so it is replaced by the third version, a CML interpolator with no loop inside it
(blocks/pi.sp), which the lane and every bench of signoff/moirl.toml now run on its schematic. The second
PI stays the drawn block, signed off alone by signoff/pi.toml, until the third is drawn (pi_layout in
signoff/pending). On the second PI's schematic with every wire
estimate doubled (`make pi-wires`, one run a corner outside CI, with the bench as it was then: each
code held 3 ns and read at 2 ns) the largest step is 19.90 ps (at ss) and it is monotonic at every
corner with steps of 7.9 to 19.9 ps. Over 20 mismatch samples at tt on the schematic (`make
pi-mismatch`, one run outside CI on 2026-12-21, with the 3 ns hold) the static duty spreads from 36.0
to 62.2 % and one table in 20 is monotonic: the converter and its duty trim are not yet designed for
mismatch. Over 20 mismatch samples at tt on the third PI's schematic of 3d05f94 (`make pi-mismatch`, one run outside CI
on 2026-12-21, with that version's walk of 2 ns a code) every table is monotonic and the largest step is 20.18 to
27.46 ps, but one sample's smallest step is 4.76 ps and the duty at single codes spreads from 39.6 to 57.8 %. On
the committed schematic and bench two samples (2026-12-22) print no table figure, because their held codes still
move by up to 0.96 and 1.83 ps after 5 ns (pi_mismatch in signoff/pending).

pytest keeps two listed misses, marked as expected failures: below ωnT = 1/(5M) the delay-aware formula
holds within 3° of the discrete-time loop for latencies from 1 to 8 word clocks and damping from 0.5 to
2.5, except at M = 1 and damping 0.5 (3.1° high) and at M = 1.5 and damping 2.5 (3.5° low).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the build machines (`signoff help`).
The project needs it: it reads the configurations in signoff/, runs the benches at every corner and holds
each figure to the limits that the project copies into signoff/moirl.limits.toml and never edits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which CI prints.

## Use

The commands set up what they need (a Python virtual environment in .venv).

| command | what it does |
|---|---|
| `make lane` | runs the lane bench at tt_025C_1v80 through `signoff sim`: its own block simulations that the model reads, the logic trained on the model, then the transistor lane at the codes it found, and prints its figures (26 minutes of wall time at tt in the CI run of 8a22647, beside the other benches, its own block simulations included) |
| `make test` | the test command: the RTL build and the PI's layout, then pytest beside `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the second PI into build/layout/pi.gds with layout/pi.py (needs `$PYTHON_EXE`, a Python with the klayout module) |
| `make crossings` | each block's shortest bench, held to the sign-off's rows, at ss -40 C 1.71 V, ff 125 C 1.71 V and with the passives against the transistors (benches/crossings.toml), then the lane's clock path from rest at the three corners and the two crossings, with a table of settle time, duty and skew at the PI's outputs |
| `make pi-wires` | the second PI's bench on its schematic with every wire estimate doubled, at the three corners |
| `make pi-extracted` | the second PI's bench on its extraction at the three corners (about 58 CPU-minutes a corner) |
| `make pi-mismatch` | the PI bench over 20 mismatch samples at tt on the third PI's schematic (about 17 CPU-minutes and 6 minutes a sample) |
| `make skew` | the PI bench and the lane at sf and fs (25 C, 1.80 V), the process's n and p skew |
| `make gains` | writes the loop's reset gains into rtl/regs.sv from model/gains_inputs.json, which `python -m model.gains inputs` makes from the blocks bench's runs at the three corners |

`make bench BENCH=pi CORNER=ss_125C_1v71` runs any one bench at one corner.

## Files

| folder | contents |
|---|---|
| blocks/ | one hand-written subcircuit a file, and rx_slice.sp, which wires the receive side |
| channel/ | the package channel (coupled RLGC ladder) and its generator |
| benches/ | ngspice decks, the lane, blocks and rtl command benches, and the measurement code |
| model/ | the model: a corner's block figures, the eye by superposition and peak distortion, the budgets, the loop (phase margin, gains, signed-vote tracking), the logic's plant, and the waveform code (pulse through a transfer function, NRZ delay, inner eye) that the benches import from it; no model file imports a bench |
| rtl/, tb/ | moirl_rx, the 16-wire logic, in SystemVerilog; its Icarus benches and the cocotb bench around the model |
| layout/ | the second PI's layout script (pi.py) and its device cells (parts.py); the third PI is not drawn yet |
| signoff/ | the configurations (moirl.toml for the slice, pi.toml for the drawn PI), the copied limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest, with tests/cases/ for inputs the project writes |

The tools used are ngspice 45, Icarus Verilog, Python 3 with numpy, scipy, matplotlib, pytest and cocotb,
the klayout Python module, Magic and Netgen (through `signoff`), and `signoff`.
