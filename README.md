# MOIRL

MOIRL is the receive-timing slice of a 2 Gb/s single-ended die-to-die link between chiplets on an organic
package, in SKY130 at 1.8 V ±5 % from -40 to 125 °C. Every data wire has its own bang-bang CDR: a
current-mode phase interpolator (PI) places the data and edge samplers in the eye, steered by a
second-order digital loop. A 1 GHz quadrature clock is forwarded beside the data. The loop's gains are set
from the loop latency measured in the RTL, with the delay-aware phase margin
PM = arctan(2ζF) − F·ωn·(M + 0.5)·T (Bergmans, "Effect of loop delay on phase margin of first-order and
second-order control loops", Section IV).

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
ff_n40C_1v89. Every figure comes from one run: `signoff run signoff/moirl.toml` as CI runs it (`make test`,
in a fresh clone). Transistor figures are from the schematic with estimated wire loads, since no block is
drawn yet. Pending rows stand in [signoff/pending](signoff/pending) with their reason, and the verdict of
that run is SIGNOFF OPEN. The lane carries 127 bits of PRBS7, which proves no error rate.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| termination | blocks.term_ohm (transistors) | 45 to 55 ohm | 51.4 | 51.7 | 51.5 | met |
| return loss, 50 MHz to 2 GHz | blocks.return_loss_db (transistors) | at least 15 dB | 20.3 | 19.9 | 20.9 | met |
| eye height at the pad | lane.eye_height_mv (transistors) | at least 300 mV | 573 | 573 | 632 | met |
| eye width at the pad | lane.eye_width_ui (transistors) | at least 0.65 UI | 0.96 | 0.97 | 0.98 | met |
| PRBS7 at typical | lane.bits_correct (transistors) | 127 of 127 | 127 | | | met |
| PRBS7 at every corner | lane.bits_correct (transistors) | 127 of 127 | 127 | 127 | 127 | met |
| energy | lane.energy_pj_per_bit (transistors) | at most 40 pJ/bit | 16.5 | | | met |
| model eye height against the lane | lane.eye_height_error_pct | at most 20 % | | | | pending: the model's eye is not built |
| model eye width against the lane | lane.eye_width_error_pct | at most 20 % | | | | pending: the model's eye is not built |
| PI monotonic | pi.monotonic (schematic) | 1 | 1 | 1 | 1 | met on the schematic, pending on the layout (pi_layout) |
| PI smallest step | pi.step_min_ps (schematic) | at least 6 ps | 13.5 | 9.8 | 9.2 | met on the schematic, pending on the layout (pi_layout) |
| PI largest step | pi.step_max_ps (schematic) | at most 30 ps | 21.9 | 29.3 | 20.4 | met on the schematic, pending on the layout (pi_layout) |
| slicer resolution, 20 mV | slicer.resolve_ps (schematic) | at most 350 ps at ss | | 288 | | met |
| slicer offset, 20 samples | slicer.offset_mv (schematic) | reported (stretch) | 5.7 | | | sigma of 20 samples, stretch |
| loop phase margin at M = 6 | blocks.phase_margin_deg (model) | at least 50 deg | 52.6 | 53.1 | 53.2 | met |
| training time | blocks.training_us (model) | at most 10 us | | | | pending: training logic not built |
| tracking, 200 ppm ramp | blocks.tracking_error_ui (model) | at most 0.15 UI | 0.187 | 0.319 | 0.177 | missed, pending |
| timing margin at 1e-12 | blocks.timing_margin_ui (model estimate) | at least 0.3 UI (stretch) | | | | not built (stretch) |
| logic bench failures | rtl.failures | 0 | | | | pending: no rtl bench yet |
| logic bench cases | rtl.cases | at least 6 | | | | pending: no rtl bench yet |
| setup slack | flow.setup_slack_ns | at least 0 ns | | | | pending: no flow yet |
| hold slack | flow.hold_slack_ns | at least 0 ns | | | | pending: no flow yet |
| route violations | flow.route_violations | 0 | | | | pending: no flow yet |

The project adds its own rows, for cases found in the design review:

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| demux bit map, 20 mV and 450 mV | demux.bits_wrong (schematic) | 0 of 160 | 0 | 0 | 0 | met |
| clock receiver duty cycle | clkpath.duty_pct (schematic) | 49 to 51 % | 48.73 | 49.49 | 48.65 | missed at tt and ff, pending |
| clock receiver skew | clkpath.skew_ps (schematic) | at most 5 ps | 15.6 | 10.6 | 13.1 | missed, pending |
| clock receiver start-up | clkpath.startup_ns (schematic) | at most 20 ns | 41.1 | 29.2 | 40.0 | missed, pending |

pytest keeps one listed miss, marked as an expected failure: at a latency of one word clock and a damping of
2.5, the delay-aware formula is 5.6° above the discrete-time loop at ωnT = 1/(5M), outside the 3° that holds
for every other case tried (latencies 1 to 8, damping 0.5 to 2.5).

The PI rows name the extracted layout, which does not exist yet, so they stand in signoff/pending under
pi_layout even where the schematic meets them. The lane's codes are the model's first cut (pending row
lane_codes), not yet the codes that the logic finds on the model.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the build machines (`signoff help`).
The project needs it: it reads the configurations in signoff/, runs the benches at every corner and holds
each figure to the limits that the project copies into signoff/moirl.limits.toml and never edits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which CI prints.

## Use

Both commands set up what they need (a Python virtual environment in .venv).

| command | what it does |
|---|---|
| `make lane` | runs the transistor lane at tt_025C_1v80 through `signoff sim` and prints its figures (about 15 minutes of CPU) |
| `make test` | the test command: pytest, the RTL build, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make bench BENCH=pi CORNER=ss_125C_1v71` runs any one bench at one corner.

## Files

| folder | contents |
|---|---|
| blocks/ | one hand-written subcircuit a file, and rx_slice.sp, which wires the receive side |
| channel/ | the package channel (coupled RLGC ladder) and its generator |
| benches/ | ngspice decks, the lane and blocks command bench, and the measurement code |
| model/ | the loop model (phase margin, gains, signed-vote tracking) and the latency runner |
| rtl/, tb/ | the CDR path of one wire in SystemVerilog and its Icarus benches |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest, with tests/cases/ for inputs the project writes |

The tools used are ngspice 45, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest,
and `signoff`.
