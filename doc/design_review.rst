Design review
=============

The plan was reviewed before design work, from the requirements and the plan
alone. Each case below was worked through with the plan's own numbers, and the
plan was changed to the fix given. No requirement was eased. A second reading
of the plan later added cases C1 to C5. "Not built
yet" means the part that carries the fix, or the run that covers it, does not
exist yet. It then stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bang-bang detector is linear only within about 0.025 UI. Gains
       chosen on the linear loop at a latency of 8 word clocks (zeta 1.2,
       wnT 0.02) track a 200 ppm ramp to 0.26 UI peak in a signed-vote
       simulation, against 0.15 UI. No gain set with 50 degrees of margin
       meets the limit at that latency.
     - serious
     - Latency held to 6 word clocks: votes are formed before the FIFO and the
       PI decode sits in the filter's output register. Gains come from the
       delay-aware phase margin and are checked by the signed-vote loop.
     - The blocks bench measures the latency in the RTL (Icarus) and prints
       phase_margin_deg and tracking_error_ui from the signed-vote loop. The
       cocotb ramp case is not built yet.
   * - R2
     - The integral gain is about 4e-5 PI steps per vote count, 0.16 LSB of a
       12-bit fraction. Rounded to 0 the loop is first order and slips under
       the ramp. Rounded to 1 LSB the margin falls to about 20 degrees.
     - serious
     - The integral path is a frequency register with 18 fractional bits.
     - RTL test of cdr_filter against the model's integer filter for a
       constant vote count and for a ramp, at the gains the model chose.
   * - R3
     - With all four demuxes captured on one edge divided from clk_d, the
       slicer outputs at ss change 250 ps apart with 100 to 150 ps of
       amplitude-dependent spread. A flop aperture of up to 260 ps leaves no
       common window, so edge bits land a frame early or late.
     - serious
     - Each demux runs on its own slicer's clock and loads on a frame enable
       retimed into that clock. Its word is stable for 4 ns.
     - demux bench (row demux_bits) at every corner with 20 mV and 450 mV at
       the slicers, and the lane at every corner.
   * - R4
     - An idle or stuck wire parks at VREF and reads all zeros. The
       self-synchronising checker sees no error and no vote is cast, so
       training declares lock on a wire with no data. A zero PRBS seed does
       the same in loopback.
     - serious
     - The checker counts runs of more than 7 equal bits as errors, the
       generator starts from a non-zero seed, and lock needs a minimum vote
       count.
     - Not built yet (checker, training sequencer and their cocotb cases).
   * - R5
     - The 250 MHz stage follows the data while the word clock follows the
       forwarded clock. Under a lasting 200 ppm ramp the 4-word FIFO gains a
       word every 40 us and overflows after about 80 us. Each extra word of
       fill also adds a word clock of latency.
     - serious for ramps over 40 us
     - The FIFO is re-centred at the end of acquisition and slips a whole word
       at either end, slips are counted, and the latency is measured at the
       worst fill.
     - Latency at the worst fill is measured by the Icarus bench. The long
       ramp case in cocotb is not built yet.
   * - R6
     - One comparator trips both halves of the termination, so its offset
       (3 sigma about 24 mV) moves the termination centre by twice that, past
       the 20 mV allowed for VREF against the termination centre.
     - moderate
     - Each calibration decision is made twice with the comparator's inputs
       swapped and the two codes are averaged. The step at the low-resistance
       end is held to 1.7 %.
     - Slicer offset over 20 mismatch samples (row slicer_offset). The
       calibration logic and replica are not built yet.
   * - R7
     - Eight 400 ohm legs give 50 ohm only with all on. At ss (+20 % poly,
       125 C) the driver is about 62 ohm and the pad swing drops by about
       80 mV.
     - moderate
     - Ten legs, eight on at typical, and the count set per corner.
     - The blocks bench prints drive_legs and drive_ohm at every corner.
   * - R8
     - Counted from the 0.65 UI row, the timing budget leaves 0.09 UI against
       the 0.3 UI stretch row, and its CDR and duty-cycle terms were too small
       for the blocks as budgeted.
     - serious for the stretch row, which gates nothing
     - The budget starts from the model's eye at the slicer threshold, with the
       clock receiver at 50 +-1 % duty cycle and 5 ps skew, locked dither of
       0.03 UI and PI mismatch INL of 0.01 UI, which leaves 0.34 UI.
     - Not built yet (the model's bathtub, row timing_margin).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both replica halves share the reference-resistor pin. In the second
       step the reference is still across the pin, in parallel with the
       pull-up half, so the pin sits near 0.67 VDD at the right code and the
       search saturates and flags a good part. A model that builds the
       comparator from rx_term's R(code) would hide it.
     - serious
     - In the second step a second pull-down replica at the step-one code
       takes the reference's place, and each unused replica half turns off
       fully, base leg included. The model's comparator decisions come from
       transistor runs of the replica with the reference resistor.
     - Not built yet (term_replica, term_cal). The rule is part of their
       description in the datasheet.
   * - C2
     - rxdiv launches the frame enable on clk_d and the clk_e demux has only
       250 ps to retime it, less than a flop's clock-to-output plus setup at
       ss. The edge words then move a cycle with corner.
     - serious
     - The enable hops clk_d, clk_eb, clk_db, clk_e with 750 ps a hop, and the
       words' fixed offsets are taken out in the reader and the logic.
     - demux bench (row demux_bits) at every corner, lane at every corner.
   * - C3
     - No row judges the transistor edge samples. Swapped edge clocks would
       leave every row passing while the real CDR could not lock.
     - serious
     - Short lane runs a few PI steps either side of the lane's code, with the
       edge and data words voted by the detector's rule, must give votes of
       the right sign.
     - Not built yet. It stands in signoff/pending.
   * - C4
     - The gains assume a uniform 15.6 ps PI step, but the loop gain follows
       the local step, which may reach 30 ps. At 20 ps the margin of the
       plan's gains falls to 46 degrees, at 30 ps to about 27.
     - serious
     - The blocks bench measures the PI's phase table at each corner, the
       gains are chosen for its largest local step, and the margin and the
       tracking error are reported with that table. The loop model shows that
       the largest step must stay under about 19 ps for 0.15 UI of tracking,
       well inside the 30 ps that the PI rows allow, and the present PI misses
       it (tracking_error is pending).
     - blocks bench at every corner (phase_margin_deg, tracking_error_ui,
       loop_step_ratio).
   * - C5
     - The PI rows ask for the extracted layout, but a configuration of kind
       models simulates the schematic, so the rows could pass on a PI whose
       layout is wrong.
     - serious
     - A configuration of kind analog for the drawn PI, with DRC, LVS and
       extraction, and the pi deck and the lane on its extracted netlist.
     - Not built yet. The PI rows measure the schematic and stand in
       signoff/pending until the layout exists.
