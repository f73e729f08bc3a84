# Logic bench on the model

This bench closes both loops of moirl_rx around the model's plant (model/plant.py): the termination
calibration against the replica's comparator, and the 16 CDRs against slicer decisions taken on the
model's eye. It runs on the nominal corner of model/nominal.py, which is an estimate from equations, so
the bench needs no block simulation and runs at no process corner.

## How it works

tb_moirl.sv holds moirl_rx, the 125 MHz word clock and one player per wire. Once a word clock, 1 ps after
the rising edge, harness.py reads every output of moirl_rx in one vector, decodes each wire's PI
thermometer and signs back to the data and edge codes, and asks the plant for the coming 8 ns. The plant
places the wire's clk_d edges at the phase of its code (Corner.clock_rising_ps, unwrapped so that a code
that turns past 63 swallows one source period), samples the pad on all four slicers at each edge plus
Corner.slicer_instant_ps, and builds the demux words in the bit map of tb/demux_map.svh. The player then
puts rxclk_250 (every fourth clk_d edge) and the words on the wire at those times, with delays of its
own, so Python wakes once a word clock and not once an edge. The comparator's decision is driven at the
same moment from the replica outputs, so the logic sees it on the next edge.

Each wire carries PRBS7 from its own far transmitter's seed, and its neighbours switch on theirs. The pad
voltage comes from model.eye.pad_voltage over one 127-bit period of each kind of stream, so sampling is
a table look-up. In loopback the bench takes tx_word at every word clock edge and sends it from the next
edge, bit 0 first, on every wire and neighbour with their own skews (loopback.py). Those bits are
superposed on the pulse responses as they come, because the logic's words need not be PRBS7. Every sample gets 0.02 UI rms of random jitter and 5 mV rms of noise, both seeded. Wire
0 has no skew, and the other 15 wires are spread over +-0.25 UI with neighbours far apart.

## Cases

| case | what is driven | what must hold |
|---|---|---|
| reset_test | tb/tb_reset.sv in Icarus, apart from cocotb | every output known, reset values |
| reset | 8 word clocks of reset, then register reads | outputs known and steady in reset, PI codes 0 and 16, flags clear, CTRL 0, non-zero gains, TERM equal to the ports, codes and counts 0 |
| training | reset, 100 ohm reference | train_done within 10 us with all 16 wires locked, no cal_fail, mission, no checker errors, both termination codes within one code of the replica's match |
| vote_sign | a step of +0.2 UI on even wires and -0.2 UI on odd ones | every code moves 6.4 codes the way of the step, within 3 |
| freeze | CDR freeze, then a step of 0.25 UI | no code moves while frozen, CODE registers equal the PI codes, and after release the codes move 8 codes, within 3 |
| ramp | +200 ppm on even wires and -200 ppm on odd ones for 82 us | peak phase error under 0.15 UI on every wire, every wire's slip count grows, all wires still locked |
| calibration_range | references 1 % inside and 1 % outside each end of the nominal corner's stated range (model.plant.calibration_range), each at +24 and -24 mV of comparator offset | every run ends with the model's search's codes, trips and flag; inside: no flag and both codes within one code of the match; outside: at each end a run with cal_fail, the time-out and a code at its end |
| loopback | loopback set as the logic leaves reset, tx_word closed onto every wire | tx_word carries PRBS7, all wires lock in mission with no errors, every code moved during training, and every wire's clk_d sits at the same place in its own eye within 3 PI steps |
| loopback_open | loopback set as the logic leaves reset, tx_word left open: even wires idle, odd ones inverted PRBS7 | tx_word carries PRBS7, no wire locks and lock_fail is set |
| stuck_wires | wire 3 stuck at 0 and wire 9 at 1 | lock refused on those two, the other 14 locked, lock_fail set |

The vote_sign, freeze and ramp cases take the link as the case before left it when it is still trained
and locked, which saves a training each. The calibration_range case keeps the wires quiet, because only
the calibration is judged there.

## Running it

`python -m benches.rtl_bench` runs the reset test and these cases, prints a line a case with its main
figures, and ends with `cases = N` and `failures = N`. It takes about 150 CPU seconds, nearly all in
Icarus, and the ramp case is about 60 % of it. `benches.logic_on_model.train(corner, folder, gains)` runs
the same logic from reset through training on a measured corner and returns the codes that it found.
