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
     - Two current-mode mixers (data and edge), 16 units of 25 uA each, poly
       loads and CML-to-CMOS stages. ibias takes 100 uA from the bench.
   * - slicer
     - inp inn clk out outb vdd vss
     - StrongARM latch with NMOS inputs and a held output stage. out is high
       when inp was above inn at the rising clock edge.
   * - demux4
     - d clk fin q0 q1 q2 q3 fout vdd vss
     - 1:4 demux on its slicer's clock. The word loads while the retimed frame
       enable is high and is stable for 4 ns. q0 is the oldest bit.
   * - rxdiv
     - clk rstb frame clk250 vdd vss
     - Divides clk_d by 4 and gives the frame enable and rxclk_250. Its reset
       is synchronous, so rstb must stay low for two clk_d edges.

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
The latency M from the slicer output to the PI code is measured in the RTL at
the FIFO's worst fill (5 word clocks) plus one word clock for the demux, so
M = 6. The gains follow from

   PM = arctan(2ζF) − F·ωn·(M + 0.5)·T,  F² = 2ζ² + √(1 + 4ζ⁴),

with Kp = 2ζωnT and Ki = (ωnT)², taken at the largest local step of the PI's
phase table at the corner. The detector's linear gain, about 320 counts per
UI at 0.02 UI rms of jitter, holds only within 0.025 UI, so the tracking error
under a 200 ppm ramp comes from a loop simulation with the signed vote count
and the RTL's integer arithmetic, not from the linear loop. The proportional
gain feeds a phase accumulator with 12 fractional bits and the integral gain a
frequency register with 18 fractional bits.

Results
-------

Every row of the specification, with its figure at each corner and its status,
is in the results table of the README. The eye at the receive pad at typical,
from the same CI lane run (127 bits of PRBS7, both neighbours switching), is
doc/plots/eye_tt.png, and the channel's loss, crosstalk and
pulse response are doc/plots/channel_loss.png.

.. list-table:: Block figures that are not rows (blocks bench in the same CI run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - driver legs on
     - 8
     - 10
     - 7
   * - driver impedance, worse half (ohm)
     - 50.4
     - 47.2
     - 46.1
   * - termination codes, up and down
     - 33, 32
     - 45, 47
     - 22, 20
   * - VREF against VDD/2 (mV)
     - 0.02
     - 2.99
     - 3.25
   * - PI steps in the blocks' phase table (ps)
     - 13.5 to 21.9
     - 9.8 to 29.3
     - 9.2 to 20.4
   * - loop gains kp, ki (register LSBs)
     - 25, 13
     - 18, 10
     - 26, 14

The area of the drawn PI is not known yet, because the PI is not drawn.

Energy at tt
------------

Energy per bit at tt_025C_1v80, from the lane's supplies over 64 clock cycles
of PRBS7 with 2 Gb/s on the wire (the lane run of `signoff run
signoff/moirl.toml` in CI, which `make lane` repeats). The clock wires'
drivers, terminations and receivers, and the fifteen dummy PI inputs, are
shared by 16 data wires and counted as one sixteenth.

.. list-table::
   :header-rows: 1

   * - Supply group
     - pJ/bit
   * - data driver and predriver
     - 3.80
   * - termination, VREF, slicers, demuxes and divider
     - 9.27
   * - PI with its bias
     - 1.54
   * - clock wires over 16
     - 1.84
   * - total, against at most 40
     - 16.46

Not built yet
-------------

These parts of the specification do not exist yet, and each stands in
signoff/pending: the termination replica and its calibration logic (a second
pull-down replica at the step-one code takes the reference resistor's place
in the second step, and every unused replica half turns off fully, base leg
included), the training sequencer, the PRBS7 generator and checker, the
register block, the cocotb bench around the model with its out-of-range
reference case, the Icarus reset test, the OpenROAD flow, the model's
peak-distortion eye, budgets and bathtub, the drawn PI with its analog
configuration, and three of the four planted faults.
