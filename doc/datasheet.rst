MOIRL receive-timing slice
==========================

MOIRL recovers the data of one 2 Gb/s single-ended wire of a die-to-die link
on an organic package. The transmitter forwards a 1 GHz clock as a quadrature
pair (I and Q) beside 16 data wires. Each data wire has a split termination,
four StrongARM slicers (two data, two edge) and a current-mode phase
interpolator that places the slicers' clocks. A bang-bang loop in the logic
moves the PI code once every word clock (125 MHz) from the votes of an
Alexander phase detector. The lane is half-rate: clk_d and clk_db sample
alternate bits, and clk_e and clk_eb, 0.5 UI later, sample the transitions
between them. Four 1:4 demultiplexers hand 8 data and 8 edge bits to the logic
every 4 ns.

The supply is 1.8 V ±5 % from -40 to 125 °C. The sign-off corners are
tt_025C_1v80, ss_125C_1v71 (high R and C) and ff_n40C_1v89 (low R and C).
Each block's shortest bench also runs, outside CI (``make crossings``), at
ss -40 C 1.71 V, ff 125 C 1.71 V, ss 125 C 1.71 V with low R and C and
ff -40 C 1.89 V with high R and C. The blocks meet the sign-off's rows at
these points, with the reset gains chosen over them, except the PI. At
ss -40 C 1.71 V it does not settle within its bench from rest, so neither
the blocks bench nor the lane has run there, and at ff -40 C 1.89 V with
high R and C one of its long holds moves 0.007 ps more than its bench allows.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Ports
     - Function
   * - tx_sst
     - in pad en0..en9 vdd vss
     - SST driver, ten legs of about 400 ohm (a pull-up pfet and a pull-down
       nfet, each with its own poly), enN high turns leg N on. Eight legs give
       50 ohm at tt, and the count is set per corner.
   * - pad_esd
     - pad vdd vss
     - ESD diodes to both rails and the pad metal, 200 fF at 0.9 V.
   * - rx_term
     - pad up0..up5 dn0..dn5 vdd vss
     - Split termination, 100 ohm to each rail at the calibrated code. Each
       half is an always-on base of about 42 LSB plus six binary legs. A higher
       code gives a lower resistance.
   * - vref_div
     - vref vdd vss
     - Poly divider with 2.4 pF of MIM decoupling, VDD/2 for the slicers.
   * - clk_rx
     - pad out outb vdd vss
     - AC-coupled self-biased clock receiver with complementary outputs and a
       duty-cycle loop. One receiver for I and one for Q serve all 16 wires.
   * - pi
     - i ib q qb ibias dt0..dt15 dsi dsq et0..et15 esi esq clk_d clk_db
       clk_e clk_eb vdd vss
     - Two CML mixers (data and edge) with no loop inside. Each mixer takes
       the rail-to-rail clocks into one buffer per axis: a switched pair into
       a two-pole RC ladder on MIM capacitors, then a linear stage whose drains
       reach the unit gate bus straight or crossed through four pfets, which
       set the axis sign without turning the ladder over. Each mixer sums 16
       units whose I and Q pairs both stay biased while lvt switches steer
       their drain currents to 1.25 kohm loads or to vdd, so the input load
       does not depend on the code. The unit tails are single gates of
       L = 0.5 um, weighted symmetrically from 6.27 um at the ends to 2.95 um
       in the middle. Two CML limiting stages and an AC-coupled converter,
       biased at a replica inverter's trip point and cross-coupled at its
       outputs, make the CMOS clocks. ibias takes 100 uA from the bench. This
       third version (blocks/pi.sp) runs in the lane on its schematic.
   * - pi, second version
     - as pi
     - The drawn version (blocks/pi2.sp, signed off alone by signoff/pi.toml)
       until the third version is drawn. It shapes the clocks with a poly RC
       on a drawn MIM capacitor, steers drain currents with cascode switches,
       and trims each output's falling edge to 50 % duty with a slow loop.
   * - slicer
     - inp inn clk out outb vdd vss
     - StrongARM latch with an lvt NMOS input pair and a held output stage. out is high
       when inp was above inn at the rising clock edge.
   * - demux4
     - d clk fin q0 q1 q2 q3 fout vdd vss
     - 1:4 demux on its slicer's clock. The word loads while the retimed frame
       enable is high and is stable for 4 ns. q0 is the oldest bit.
   * - rxdiv
     - clk rstb frame clk250 vdd vss
     - Divides clk_d by 4 and gives the frame enable and rxclk_250. Its reset
       is synchronous, so rstb must stay low for two clk_d edges.

Logic
-----

moirl_rx is the logic of 16 wires: a wire_rx and a cdr_filter for each wire,
the shared termination calibration (term_cal), the training sequencer
(train_seq), the PRBS7 generator, a self-synchronising checker and a lock
check for each wire, and the register block. Each wire's 250 MHz side runs
on its own rxclk_250, and everything else runs on the 125 MHz word clock, the
forwarded clock divided by 8. No logic is timed at 1 GHz.

.. list-table:: moirl_rx ports (wire w owns bits 4w+3..4w of a demux bus and 16w+15..16w of a thermometer bus)
   :header-rows: 1
   :widths: 26 8 10 56

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - 125 MHz word clock, common to all wires
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released synchronously in each domain
   * - rxclk_250
     - in
     - 16
     - each wire's 250 MHz clock, its clk_d divided by 4
   * - demux_d0, demux_d1, demux_e0, demux_e1
     - in
     - 64 each
     - the four demux words of each wire in the transistor bit map, taken on
       the rising edge of that wire's rxclk_250
   * - pi_data_therm, pi_edge_therm
     - out
     - 256 each
     - thermometer of each wire's data and edge mixer
   * - pi_data_si, pi_data_sq, pi_edge_si, pi_edge_sq
     - out
     - 16 each
     - axis signs of each mixer
   * - term_up, term_dn
     - out
     - 6 each
     - calibrated termination codes, broadcast to every wire
   * - rep_dn_code, rep_up_code, rep_dn2_code
     - out
     - 6 each
     - codes of the replica halves
   * - rep_dn_en, rep_up_en, rep_dn2_en
     - out
     - 1 each
     - replica half enables; an unused half is fully off
   * - cal_sel, cal_swap
     - out
     - 1 each
     - comparator input (0 the pin, 1 the internal node) and input swap
   * - cal_cmp
     - in
     - 1
     - comparator decision, synchronised inside
   * - reg_addr, reg_wdata, reg_write
     - in
     - 8, 32, 1
     - register port on the word clock
   * - reg_rdata
     - out
     - 32
     - registered: the register at the address taken on the previous edge
   * - train_done, cal_fail
     - out
     - 1 each
     - training has ended; the calibration time-out fired
   * - lock
     - out
     - 16
     - per-wire lock
   * - tx_word
     - out
     - 16
     - in loopback the PRBS7 generator's word for the transmit side, bit 0
       sent first; 0 otherwise

At reset every data code is 0 and every edge code 16, the termination codes
are 32, and the CDRs are held until calibration ends.

.. list-table:: Registers (32 bits, word clock)
   :header-rows: 1
   :widths: 12 16 72

   * - Address
     - Name
     - Fields (reset value)
   * - 0x00
     - CTRL
     - bit 0 loopback (0), bit 1 cdr_freeze (0), bit 2 retrain, self-clearing
   * - 0x01
     - GAINS
     - [9:0] kp (39), [25:16] ki (28), in cdr_filter's units; the reset values are
       written by model/gains.py
   * - 0x02
     - CAL_TIMEOUT
     - [15:0] word clocks (240, 1.92 us)
   * - 0x03
     - ACQ_WORDS
     - [15:0] word clocks of acquisition before the FIFOs are re-centred (360)
   * - 0x04
     - LOCK_TIMEOUT
     - [15:0] word clocks for the lock check (300)
   * - 0x05
     - LOCK_RULE
     - [15:0] error-free words (256), [31:16] least early-plus-late votes over
       them (1024)
   * - 0x06
     - CAL_SETTLE
     - [7:0] word clocks after each change of code, swap or node (2); a
       decision takes this plus 3
   * - 0x08
     - STATUS
     - [2:0] state (0 start, 1 calibration, 2 acquisition, 3 re-centring, 4
       lock check, 5 mission, 6 stopped), bit 4 train_done, bit 5 cal_fail,
       bit 6 lock_fail, bit 7 any time-out
   * - 0x09
     - LOCK
     - [15:0] per-wire lock, held until retrain
   * - 0x0A
     - TERM
     - [5:0] term_dn, [13:8] term_up (32, 32)
   * - 0x0B
     - CAL_TRIPS
     - trip codes: [5:0] pin straight, [13:8] pin swapped, [21:16] node
       straight, [29:24] node swapped
   * - 0x0C
     - TRAIN_WORDS
     - [15:0] word clocks from the start of training to train_done
   * - 0x10 + w
     - CODE
     - [5:0] data PI code of wire w
   * - 0x20 + w
     - ERRORS
     - [15:0] checker errors of wire w, saturating, counted in mission only
       and cleared on entering it or by any write
   * - 0x30 + w
     - SLIPS
     - [7:0] FIFO slips of wire w, saturating, restarted at re-centring with
       the re-centre's own drop or insert
   * - 0x40 + w
     - VOTES
     - [15:0] early-plus-late votes of wire w over its current clean run,
       held once the wire locks

Training runs calibration, CDR acquisition, re-centring of the data FIFOs and
the lock check in turn, each with its time-out, and then mission. Calibration
finds term_dn with the pull-down replica against the reference resistor on
its pin, then term_up with the pull-up replica against a second pull-down at
that code on an internal node, so both steps move 4.5 mV an ohm. Each step is
a 6-bit successive approximation followed by a walk to the two adjacent codes
that straddle VDD/2, made once straight and once with the comparator's inputs
swapped, and the two trip codes are averaged, which cancels the comparator's
offset. A reference resistor outside the range drives the search to an end
code and holds it there until the time-out sets cal_fail, and training then
stops with train_done set.

The termination codes are found in training and are not tracked after it,
so CTRL retrain must be set after the die temperature has moved. Codes found
at one end of the temperature range and held at the other fall outside 45 to
55 Ω.

The calibration range is the span of reference resistors that calibrate at
either sign of the comparator's 3σ offset (24 mV), so a part with any offset
up to that finds its codes. It follows from the replica's tables at a corner
(model.plant.calibration_range). The rtl bench tries references 1 % inside
each end, which must calibrate, and 1 % outside, which must fail.

.. list-table:: Calibration range at ±24 mV of comparator offset
   :header-rows: 1

   * - Corner
     - Lowest (ohm)
     - Highest (ohm)
     - Source
   * - nominal (model.nominal, replica law of rx_term)
     - 74.34
     - 166.07
     - ``python -m benches.rtl_bench``, case calibration_range
   * - tt_025C_1v80
     - 75.16
     - 167.55
     - blocks bench, CI run of 8a22647
   * - ss_125C_1v71
     - 87.82
     - 197.67
     - blocks bench, CI run of 8a22647
   * - ff_n40C_1v89
     - 63.69
     - 141.92
     - blocks bench, CI run of 8a22647

A wire locks when its checker sees 256 error-free words in a row and its
detector casts at least 1024 early-plus-late votes over them, so a wire stuck
at 0 or 1 never locks. The checker also counts every run of more than 7 equal
bits as errors.

In loopback the generator's word leaves on tx_word, one word a word clock,
for a transmitter that the system closes onto the wires. The checkers and the
lock rule then read the received words as in mission mode, so a wire locks in
loopback only when its CDR has found the data. CDR freeze holds every filter.

PI code
-------

The logic holds a 6-bit code c and decodes it in the loop filter's output
register. The quadrant is k = c div 16 and the step j = c mod 16, and the phase
is 90° × (k + j/16) of the 1 GHz clock (15.625 ps a code). The decode moves one
unit a step and changes an axis' sign only while that axis carries no unit.

.. list-table::
   :header-rows: 1

   * - Quadrant
     - Units on the Q axis (dt0.. high)
     - dsi
     - dsq
   * - 0
     - j
     - 0
     - 0
   * - 1
     - 16 − j
     - 1
     - 0
   * - 2
     - j
     - 1
     - 1
   * - 3
     - 16 − j
     - 0
     - 1

The edge mixer runs at the data code plus 16.

Words into the logic
--------------------

The frame enable hops clk_d, clk_eb, clk_db, clk_e, with 750 ps for each hop,
so every demux retimes it with most of a cycle to spare. The logic takes the
four words on the rising edge of rxclk_250 (a clk_d edge, time C). Counted back
from C in data bits of 500 ps, the clk_d demux holds bits 14, 12, 10 and 8 and
the clk_db demux bits 11, 9, 7 and 5, so a word of clk_db is one sample later
than the clk_d word it pairs with. The clk_eb demux holds the transitions
13/12, 11/10, 9/8 and 7/6, and the clk_e demux 10/9, 8/7, 6/5 and 4/3. The
capture window at rxclk_250 is about 0.74 ns of setup and 0.97 ns of hold at
ss and ff (demux bench).

Loop
----

The loop updates once per word clock, T = 8 ns, and one PI step is 1/32 UI.
The latency M, in word clocks, runs from the slicer's decision to the PI code
that it moves, and is kept as a real number: the demux's share in ps from its
transistor simulation at the corner (the newest sample's clock edge to the
rxclk_250 edge that captures it) plus the RTL's share in ps from the Icarus
latency bench at its worst probe (27,994 ps). In the CI run of 8a22647 M is 3.977 at tt,
3.989 at ss and 3.969 at ff, inside the architecture's budget of 4. The gains
follow from

   PM = arctan(2ζF) − F·ωn·λ,  λ = (M + 0.5)·T + t_PI,  F² = 2ζ² + √(1 + 4ζ⁴),

with Kp = 2ζωnT and Ki = (ωnT)², where t_PI is the PI's delay in the loop,
measured at each corner by the PI, blocks and lane benches. It is defined as
the time from the code register's clock edge until the outputs carry the new
phase, averaged over the 64 steps up of the walk. The PI's own part runs from
the code pins' change to the instant halfway between the last rising edge of
the four outputs that still lies nearer the old code's held phase and the first
that lies nearer the new one, so the wait for the output's next edge, which the
signed-vote run counts by sampling every bit at its own instant, is left out.
The register's part is the kit's sky130_fd_sc_hd__dfxtp_4 in transistors at the
corner, from its clock's 50 % point to a code pin's behind 400 µm of code wire
(69 fF and 357 Ω) and the pin's gate load, the mean of a rising and a falling
pin. A part
does not know its corner, so one gain set serves all of them: the reset values
of GAINS, written into rtl/regs.sv by model/gains.py (``make gains``) from the
blocks bench's tables at the three corners and at the crossings of the ranges
where the PI settles (ss 125 C with low R and C has the steepest step). The
gains are chosen where the loop gain is highest, at the steepest local step
of those edge tables together with the longest loop delay of them, with the damping
that tracks a 200 ppm ramp best while the margin holds 50°. The blocks bench
then computes the phase margin and the tracking error at every corner with
those gains and that corner's own tables, and the logic trains on every
corner's model with them. No bench writes gains. The detector's linear gain,
about 320 counts per UI at 0.02 UI rms of jitter, holds only within 0.025 UI,
so the tracking error under a 200 ppm ramp comes from a loop simulation with
the signed vote count and the RTL's integer arithmetic, not from the linear
loop: the worst of 8 seeds and both ramp signs, with the edge samplers'
positions taken from the model's eye. The proportional gain feeds a phase
accumulator with 12 fractional bits and the integral gain a frequency register
with 18 fractional bits.

Results
-------

Every row of the specification, with its figure at each corner, its source
(model, schematic or extracted layout) and its status, is in the results table
of the README. Every figure here comes from the same run: the CI run of commit
8a22647 on 2026-12-23 (``HOME=$(mktemp -d) CI=true bash .ci/run`` in a fresh
clone). The lane and every bench run the third PI on its schematic. The
transistor figures are from the schematic with estimated wire loads, and the
model's figures come from block simulations made in that run at the same
corner. The channel's loss, crosstalk and pulse response are
doc/plots/channel_loss.png, made by benches/channel.py. doc/plots/eye_tt.png,
the eye at the receive pad at typical, was made by benches/eye_plot.py from
the lane of the CI run of 4a94b7c with the first PI, and has not been remade
with the third PI.

.. list-table:: Block and model figures that are not rows (blocks and lane benches of that run)
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss
     - ff
   * - termination codes up, down
     - logic on the model
     - 32, 31
     - 44, 46
     - 21, 20
   * - PI code of the lane's wire
     - logic on the model
     - 3
     - 8
     - 57
   * - calibration range of the reference at ±24 mV of comparator offset (ohm)
     - model on the replica's tables
     - 75.2 to 167.5
     - 87.8 to 197.7
     - 63.7 to 141.9
   * - replica trip step, pull-down and pull-up (% of R)
     - schematic
     - 1.57, 1.36
     - 1.17, 1.19
     - 1.80, 1.54
   * - demux latency (ps)
     - schematic
     - 3823
     - 3921
     - 3759
   * - loop latency M (word clocks)
     - schematic and logic
     - 3.977
     - 3.989
     - 3.969
   * - PI delay t_PI (ps) and loop delay (word clocks)
     - schematic
     - 961, 4.097
     - 1237, 4.144
     - 742, 4.062
   * - edge mixer's largest step over the nominal
     - schematic
     - 1.202
     - 1.228
     - 1.217
   * - effective damping and ωnT at the reset gains
     - model
     - 1.59, 0.0358
     - 1.61, 0.0362
     - 1.61, 0.0360
   * - locked dither, worst of 8 seeds (UI)
     - model
     - 0.022
     - 0.015
     - 0.037
   * - peak-distortion eye, height (mV) and width (UI)
     - model
     - 574, 0.969
     - 567, 0.978
     - 638, 0.981
   * - voltage budget margin (mV)
     - model
     - 373
     - 369
     - 438
   * - timing budget margin (UI)
     - model
     - 0.558
     - 0.568
     - 0.530
   * - slicer decision after its clock's 50 % point (ps)
     - schematic
     - 41.0
     - 61.3
     - 25.3
   * - clock path settled from rest at the PI's outputs, own run (ns)
     - schematic
     - 18.0
     - 29.0
     - 17.6
   * - PI power (mW)
     - schematic
     - 8.61
     - 7.91
     - 9.38
   * - lane: energy (pJ/bit)
     - schematic
     - 19.19
     - 17.72
     - 21.09


Drawn PI
--------

The PI's second version is drawn by layout/pi.py, a klayout.db script: the units of each mixer
in a two-row common-centroid array with a dummy unit at each end of each row,
the data mixer a mirror image of the edge mixer, the clock inputs dropped on
the centre line between them, and the shaping capacitors as MIM squares. It
passes the kit's KLayout DRC deck and Magic's rules, and Netgen matches it to
blocks/pi2.sp (811 devices; one signoff run of signoff/pi.toml on
2026-12-21, which CI repeats). Its bounding box is 40 251 um2 against the
architecture's budget of 5000 um2, and the C-only extraction holds
4838 fF of wiring capacitance. The extracted PI alone holds its four
outputs' duty within 49.03 to 50.20 % at tt, ss and ff (row duty of
signoff/pi.toml) and draws 16.8 (tt), 14.9 (ss) and 19.0 (ff) mW there. Walked over its 64 codes
by the PI bench, fed by the clock receiver, each code held for one word clock
and read in its seventh nanosecond (make pi-extracted, one run a corner
outside CI on 2026-12-21, on the netlist of `signoff extract`), it gives a
monotonic table at every corner with steps of 6.00 to 22.70 ps at tt, 4.60
to 23.40 ps at ss and 5.90 to 20.00 ps at ff: the smallest step, into a new
quadrant, is under the 6 ps of pi_step_min at ss and ff. A phase is up to
35.6 ps (ss) off its settled value in the first nanosecond after a code
change. The PI rows and the lane now use the third PI's schematic. Over 20
mismatch samples at tt on its schematic (make pi-mismatch, one run outside
CI) the static duty spreads from 36.0 to 62.2 %, so the converter and its
duty trim are not yet fit for mismatch. The layout below is doc/plots/pi_layout.png, made by
the script.

.. image:: plots/pi_layout.png
   :width: 100%


Energy at tt
------------

Energy per bit at tt_025C_1v80, from the lane's supplies over its 127-bit
compare window, with 2 Gb/s on the wire (the lane of the CI run of 8a22647,
which `make lane` repeats). The clock wires' drivers, terminations and
receivers, and the fifteen dummy PI inputs, are shared by 16 data wires and
counted as one sixteenth.

.. list-table::
   :header-rows: 1

   * - Supply group
     - pJ/bit
   * - data driver and predriver
     - 3.94
   * - termination, VREF, slicers, demuxes and divider
     - 9.05
   * - PI with its bias (third version)
     - 4.31
   * - clock wires over 16
     - 1.89
   * - total, against at most 40
     - 19.19


Not built yet
-------------

These parts of the specification do not exist yet or do not meet their
budgets yet, and each stands in signoff/pending: the OpenROAD flow of
moirl_rx and its slack and route rows, the third PI's settling within 2 ps
1 ns after a code change, a
layout of the third PI and with it the PI rows and the lane on an extracted
netlist within the area budget, the third PI over
mismatch (two samples at tt on the committed schematic, make pi-mismatch
outside CI, whose held codes did not settle within 5 ns), the bathtub at 1e-12 and the
stretch row's figure, the word-clock divider, the clock path's start-up at
the PI's outputs, and the PI's settling at the crossing ss -40 C 1.71 V and
with high passives at ff -40 C 1.89 V. Five planted faults are caught: the slicer's
swapped inputs (by slicer_resolve), a reversed vote sign in the logic (by
the rtl bench), bit 5 of the termination weighted as two units (by
term_reach_dn at ss, where the pull-down half cannot reach 100 ohm), a PI
unit whose tails are drawn twice as wide (by phase_margin, through the
model's loop at the reset gains), and mirrored unit strips in the second PI's
layout that keep their gates in the old order (by LVS in signoff/pi.toml).
