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

Every row of the specification, with the figure that judges it. "Pending" rows stand in
[signoff/pending](signoff/pending) with their reason. Transistor figures are from the schematic, with
estimated wire loads, unless the row says otherwise. The run that made each figure is named in the last
column.

RESULTS_TABLE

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
