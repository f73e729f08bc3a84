Design review
=============

The plan was reviewed before design work, from the requirements and the plan
alone. Each case below was worked through with the plan's own numbers, and the
plan was changed to the fix given. No requirement was eased. A second reading
of the plan later added cases C1 to C5. The first lane, built as the plan
stood, was then read as built (cases D1 to D17), and the plan's second version
was read once more (cases P1 to P5). The landing that drew the second PI was
read as built (cases E1 to E15), and the plan's third version, which replaces
that PI with a CML interpolator without loops, was read before it was built
(cases F1 to F5). The landing that put that interpolator in the lane on its
schematic was read as built (cases G1 to G6), and each block's shortest
bench was then run at the crossings of the ranges (cases H1 to H5). "Not built yet" means the part that
carries the fix, or the run that covers it, does not exist yet. It then stands
in signoff/pending.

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
       delay-aware phase margin and are checked by the signed-vote loop. The
       budget later became 4 word clocks (D9, P1).
     - The blocks bench measures the latency (RTL in Icarus, demux in
       transistors) and prints phase_margin_deg and tracking_error_ui from the
       signed-vote loop; the cocotb ramp case tracks 200 ppm for 82 us.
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
     - cocotb cases stuck_wires (a wire at 0 and one at 1 refused, the others
       locked), loopback (from reset, the generator's words sent on tx_word,
       closed onto the wires by the bench and checked as received) and
       loopback_open (tx_word not closed: no wire locks).
   * - R5
     - The 250 MHz stage follows the data while the word clock follows the
       forwarded clock. Under a lasting 200 ppm ramp the 4-word FIFO gains a
       word every 40 us and overflows after about 80 us. Each extra word of
       fill also adds a word clock of latency.
     - serious for ramps over 40 us
     - The FIFO is re-centred at the end of acquisition and slips a whole word
       at either end, slips are counted, and the latency is measured at the
       worst fill.
     - Latency at the worst fill is measured by the Icarus bench. The cocotb
       ramp case runs 200 ppm of both signs for 82 us and checks that slips
       are counted and every wire stays locked.
   * - R6
     - One comparator trips both halves of the termination, so its offset
       (3 sigma about 24 mV) moves the termination centre by twice that, past
       the 20 mV allowed for VREF against the termination centre.
     - moderate
     - Each calibration decision is made twice with the comparator's inputs
       swapped and the two codes are averaged. The step at the low-resistance
       end is held to 1.7 %.
     - term_cal in the logic, term_replica in transistors, and the cocotb
       calibration_range case at +-24 mV of offset. The replica's step at the
       trip code is 1.58 %, 1.17 % and 1.80 % at tt, ss and ff (blocks
       bench), over the 1.7 % budget at ff, which stands in signoff/pending.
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
     - term_replica and its tables at every corner (blocks bench), whose
       comparator decisions are checked against its node voltages in both
       orientations; the cocotb calibration_range case.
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
     - The lane steps the edge code a few PI steps either side of the logic's
       code, and the edge samples, voted by the detector's rule, must give
       votes of the right sign.
     - Rows vote_sign and vote_zero of the lane bench (D14).
   * - C4
     - The gains assume a uniform 15.6 ps PI step, but the loop gain follows
       the local step, which may reach 30 ps. At 20 ps the margin of the
       plan's gains falls to 46 degrees, at 30 ps to about 27.
     - serious
     - The blocks bench measures the PI's phase table at each corner, the
       gains are chosen for its largest local step, and the margin and the
       tracking error are reported with that table. The loop model shows that
       the largest step must stay under about 19 ps for 0.15 UI of tracking,
       well inside the 30 ps that the PI rows allow. The margin is now held at
       the edge mixer's largest step (D12).
     - blocks bench at every corner (phase_margin_deg, tracking_error_ui,
       loop_step_ratio).
   * - C5
     - The PI rows ask for the extracted layout, but a configuration of kind
       models simulates the schematic, so the rows could pass on a PI whose
       layout is wrong.
     - serious
     - A configuration of kind analog for the drawn PI, with DRC, LVS and
       extraction, and the pi deck and the lane on its extracted netlist.
     - signoff/pi.toml (kind analog) checks the drawn second PI with DRC, LVS and
       a C-only extraction, and its pi_alone bench runs the extraction and
       meets its duty row. The PI bench on the extraction (make
       pi-extracted, outside CI, about 58 CPU-minutes a corner) is
       monotonic at every corner but its smallest step misses 6 ps at ss and
       ff, so moirl.toml has no layout key for the PI yet, and the PI rows
       judge the first PI's schematic under pi_layout in signoff/pending.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The PI rows judged only clk_d's rising edge. The edge mixer stepped by
       30.9 ps at ss (63 to 0) and clk_db by up to 32 ps, so the step row was
       reported met where it was missed.
     - serious
     - The pi bench judges the rising edges of clk_d, clk_db, clk_e and clk_eb
       with the wrap, and prints each output's steps and duty.
     - pi bench at every corner; tests/test_pi_table.py. Judged on all four
       outputs, the third PI steps 12.33 to 17.94, 9.70 to 18.06 and 13.36 to
       18.71 ps at tt, ss and ff on its schematic (CI run of 3d05f94), with
       the rows pending on the layout under pi_layout.
   * - D2
     - The PI's phase is set by 11 kohm shaping resistors into 20 to 40 fF,
       part of it code-dependent gate load, and an AC-coupled converter. With
       the shaper and summing wire estimates raised from 10 to 20 fF the ss
       table is no longer monotonic.
     - serious
     - The PI's second version (code-independent input load, drawn shaping
       capacitors, loads near 1 kohm, DC-coupled limiting stage, converter
       without a latch).
     - The second PI (blocks/pi2.sp), redesigned for its drawn load: the
       axis sign is set on the drain side, so the shaped clocks are never
       switched. On its schematic with every wire estimate doubled (make
       pi-wires, one run a corner outside CI) it is monotonic at every corner and its largest step is 19.90 ps (at ss), within the 20 ps held. Its drawn
       layout passes DRC, LVS and extraction, and the extracted PI alone holds
       its duty at every corner (signoff/pi.toml). Walked over its codes on
       the extraction, each code held for one word clock (make
       pi-extracted, one run a corner outside CI on 2026-12-21), it is
       monotonic at every corner with steps of 6.00 to 22.70 ps at tt, 4.60
       to 23.40 ps at ss and 5.90 to 20.00 ps at ff, so the smallest step
       misses 6 ps at ss and ff. Over 20 mismatch samples at tt on its
       schematic (make pi-mismatch, one run outside CI) its static duty
       spreads from 36.0 to 62.2 % and one table in 20 is monotonic. It is
       not in the lane yet (pi_layout and pi_mismatch in signoff/pending).
   * - D3
     - At ss the unit tail has 0.215 V across it against 0.186 V of saturation
       voltage, and the conducting pair device is in triode.
     - serious
     - The PI's second version, with 50 mV to spare on tail and pair at ss.
     - The second PI's bench at code 0 on its schematic at ss 125 C 1.71 V:
       the least of vds - vdsat over four cycles is 151 mV on the largest
       unit's tail and 75 mV on its pair, whose drain sits behind the unit's
       switch and the axis's crossing (one run, outside CI). The lane still
       runs the first PI.
   * - D4
     - The clock receiver's duty error reaches the samplers (clk_d at 48.2 %
       at ss and 52.7 % at ff), which the PI bench hides because it is fed by
       ideal clocks.
     - serious
     - Duty and skew held at the PI's outputs.
     - The blocks bench measures the four outputs' duty through the real
       clock path at every corner, and the lane holds clk_d and clk_db to
       50 +-1 %. The clock rows still judge the receiver's
       outputs, and start-up at the PI's outputs (the lane's own clock path,
       20.4, 27.8 and 15.5 ns at tt, ss and ff with the third PI in the CI run
       of 3d05f94) is over the 20 ns budget at tt and ss, which stands in
       signoff/pending (clock_pi_outputs). The PI bench is fed by the clock
       receivers through the pads and the terminations.
   * - D5
     - The lane picked its codes and compared bits while the clock path still
       settled, and at ss, -40 C, 1.71 V the lane's clock path never started.
     - serious
     - The lane waits until clk_d and clk_db hold 50 +-1 % with no missing
       edge, by a planned time, before it compares bits or counts energy, and
       fails otherwise.
     - lane bench at every corner (settle figures); tests/test_lane.py and
       tests/test_measure.py. make crossings runs the lane's clock path from
       rest at ss -40 C 1.71 V and ff 125 C 1.71 V: the receiver starts at
       both and the third PI's outputs settle at ff 125 C, but at the cold
       crossing clk_d still sits at 48.2 % at 44 ns (crossing_ss_cold_pi in
       signoff/pending).
   * - D6
     - The termination, return loss, eye and PRBS rows were met at codes from
       a resistance sweep, not from the logic, and the sweep calibrated the DC
       V/I of each half while the pad's incremental resistance differs.
     - moderate
     - These rows carry the codes that the logic finds on the model, and the
       termination is the incremental resistance at the pad.
     - blocks and lane benches at every corner (term_up_code, term_dn_code,
       lane_pi_code from the logic's run).
   * - D7
     - The slicer bench took its reference from 50 ohm and never resolved
       right after a full-swing bit, and the offset's sigma hid its mean.
     - minor
     - The reference comes from vref_div, a full-swing bit precedes the
       20 mV ones, and each sample's offset is printed.
     - slicer bench (slicer_resolve at ss, slicer_offset over 20 samples).
   * - D8
     - The loop latency was rounded up twice and the demux's share was
       asserted, not measured.
     - serious
     - M is a real number: the RTL's share from the latency bench's worst
       probe in ps, the demux's share from its transistor bench in ps.
     - blocks bench (demux_latency_ps, rtl_latency_ps,
       latency_word_clocks); tests/test_rtl_latency.py.
   * - D9
     - At a latency of 6 word clocks no damping brought ss under 0.15 UI of
       tracking error.
     - serious
     - The votes cross on their own ring with its own Gray pointer, so M is
       at most 4, and the damping is chosen per corner from the tracking
       simulation while the margin holds 50 degrees.
     - blocks bench (phase_margin_deg, tracking_error_ui, loop_zeta).
   * - D10
     - The tracking figure was one seed and one ramp sign.
     - moderate
     - Worst of 8 seeds and both signs.
     - tests/test_loop.py; blocks bench.
   * - D11
     - The tracking simulation had random jitter only.
     - moderate
     - Edge positions drawn from the model's eye (ISI and crosstalk) plus
       0.02 UI rms of random jitter.
     - tests/test_loop.py; blocks bench.
   * - D12
     - The loop's step ratio came from the data mixer's table, while the edge
       mixer places the samplers that vote.
     - moderate
     - Step ratio and tracking from the edge mixer's table.
     - tests/test_loop.py; blocks bench (loop_step_ratio).
   * - D13
     - Re-centring at a fill of 2 skipped a word without counting a slip, and
       the slip counter also counted start-up drops.
     - moderate
     - The counter is cleared at re-centring, and a re-centre that drops a
       word counts it.
     - tests/test_rtl_wire.py; cocotb ramp case.
   * - D14
     - Nothing tied the lane's edge samples to the logic's vote sign.
     - serious
     - After its compare window the lane steps the edge code around the
       logic's code, votes the edge samples by the logic's rule, and finds its
       own vote zero.
     - Rows vote_sign and vote_zero of the lane bench; tests/test_lane.py
       fails a lane whose clk_e and clk_eb are swapped.
   * - D15
     - A missing pad_esd or slicer was replaced by a stand-in in the
       termination bench.
     - moderate
     - A missing block is an error.
     - tests/test_term.py.
   * - D16
     - The pending list lacked the 16-wire top, the word clock divider and the
       PI's mismatch.
     - moderate
     - Each listed until built. The 16-wire top (moirl_rx) is built.
     - signoff/pending (word_clock_divider, pi_mismatch).
   * - D17
     - The test of the delay formula against the discrete-time loop left out
       latencies 1, 3 and 5, and its claim was wider than what held.
     - moderate
     - The test covers M = 1 to 8 and real latencies, and the README states
       where the 3 degree claim holds, with the misses kept.
     - tests/test_loop.py.

Review of the second plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At a latency of 4 the first PI's ss table still tracked the ramp to
       0.147 to 0.167 UI, and a vote tree with an add did not fit a quarter
       word clock at ss_100C_1v60.
     - serious
     - The vote sums take their own 250 MHz cycles in the budget, and the
       second PI's largest step is held to 20 ps.
     - blocks bench (tracking_error_ui): with the third PI, whose largest
       step is 18.71 ps, and one gain set, 0.072, 0.081 and 0.072 UI at tt,
       ss and ff in the CI run of 3d05f94.
   * - P2
     - With the reference on the pin in the second step the slope halves, and
       a 24 mV comparator offset runs a good part to the end code.
     - serious
     - The second step compares the pull-up replica with a second pull-down
       replica on an internal node, without the reference.
     - term_replica tables (slopes of both steps at every corner, blocks
       bench); cocotb calibration_range at +-24 mV at each end.
   * - P3
     - The slicer decides 40 to 80 ps after its clock's 50 % point, which the
       model left out, so the logic locked the model's edge samplers off the
       transistor crossing.
     - serious
     - The slicer's sampling instant is measured at each corner and added in
       the model, and the lane reports the model's timing error in PI steps.
     - blocks bench (slicer_instant_ps); row vote_zero.
   * - P4
     - Starting from rest and separate short runs would have cost 24 to 31
       CPU-minutes a corner for the lane.
     - moderate
     - One transient a corner: the clock path settles once (planned from the
       clock path's own start from rest at the corner), then 127 bits at the
       logic's codes, then the edge-code steps.
     - lane bench.
   * - P5
     - The PI's headroom rule was set at ss 125 C only, and cold the pair's
       threshold rises by 0.11 to 0.14 V.
     - moderate
     - The rule holds at ss -40 C 1.71 V too.
     - The second PI's bench at code 0 on its schematic at ss -40 C 1.71 V
       (a header of the ss models at that point): the least of vds - vdsat
       over four cycles is 208 mV on the largest unit's tail and 140 mV on
       its pair, and at least 298 mV on the first limiting stage's tail and
       545 mV on its pair at both ss points (one run each, outside CI).

Review of the drawn PI
----------------------

The landing that drew the second PI was read as built, with CI run in a fresh
clone. Its common cause (E13) was the second PI's analog duty loops inside the
CDR loop, and the fix is the PI's third version, a plain CML interpolator with
no loop inside it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The benches wrote per-corner gains, chosen on each corner's model, while
       the reset gains (kp 56, ki 43) came from a uniform table. At ss the reset
       gains left 19.7 degrees of margin.
     - serious
     - One gain set, the reset values in regs, chosen at the steepest local
       step of the three corners' edge tables (model/gains.py). No bench
       writes gains, and training runs with the reset values.
     - blocks bench at every corner (phase_margin_deg, tracking_error_ui and
       training from the gains read out of rtl/regs.sv): at kp 44, ki 30,
       53.3, 52.9 and 51.4 degrees and 0.072, 0.081 and 0.072 UI at tt, ss
       and ff in the CI run of 3d05f94; tests/test_gains.py holds regs.sv
       equal to the generator's output.
   * - E2
     - The latency stopped at the code register, so the PI's own delay and
       settling were missing from the margin.
     - serious
     - The loop delay is (M + 0.5) T + t_PI, with t_PI the PI's mean delay from
       the code's change to its settled phase, measured by the PI bench; a PI
       that settles within 2 ps in 1 ns.
     - PI bench (t_pi_ps, 1153, 1384 and 989 ps at tt, ss and ff in the CI
       run of 3d05f94, and row pi_settle, which stands in signoff/pending);
       blocks bench (loop delay in both margins and in the tracking run);
       tests/test_loop.py.
   * - E3
     - The PI rows read the first PI while its duty loops still moved it, so
       the ss step sat exactly on the 30 ps limit.
     - serious
     - The third PI has no loop. Its bench reads every code 1 ns after the
       change, with a 10 ps step, and prints how far that edge lies from the
       settled one.
     - PI bench (rows pi_monotonic, pi_step_min, pi_step_max, pi_settle).
   * - E4
     - No PI bench loaded the PI with its real next stage, and rx_slice.sp had
       no wire estimate on the four clocks.
     - serious
     - The PI bench loads each output with copies of the slicer's, the demux's
       and (clk_d) the divider's clock devices, and rx_slice.sp carries 30 fF
       on each clock.
     - benches/pi.sp; tests/test_pi_next_stage.py holds the copies equal to
       the blocks.
   * - E5
     - The drawn PI's walk on its extraction cost 58 CPU-minutes a corner.
     - serious
     - Third PI without loops, walked at 2 ns a code.
     - PI bench CPU time per corner in the closing CI run (the extraction is
       drawn and timed with the next layout).
   * - E6
     - The blocks and lane benches shared block simulations through a folder
       keyed by content.
     - moderate
     - Each bench makes its own block simulations in its own run folder.
     - benches/slice_bench.py; tests/test_slice_bench.py.
   * - E7
     - The second PI's extraction stepped 22.7 ps at tt and 23.4 ps at ss,
       over the 20 ps that the loop's tracking plan assumes, and pending did
       not say so.
     - moderate
     - The third PI targets 10 to 20 ps on all four outputs, and a miss is
       listed with its figure.
     - PI bench at every corner; signoff/pending.
   * - E8
     - The drawn PI's duty took one high time over a nine-cycle mean period.
     - moderate
     - Duty of every output at every code of the walk and over ten whole
       cycles.
     - PI bench (duty columns of the table, ten-cycle duty at codes 0, 16, 32
       and 48).
   * - E9
     - The README named an older run than the one that landed, and two files
       gave different CPU times for one walk.
     - moderate
     - Every figure names the run that made it.
     - README and datasheet.
   * - E10
     - In loopback the checker read the generator's words, so loopback tested
       only the generator and the checker.
     - moderate
     - The generator's words leave on tx_word, the bench closes them onto the
       wires, and the checkers and the lock rule read the received words.
     - cocotb cases loopback and loopback_open; tests/test_rtl_training.py.
   * - E11
     - The second PI drew 16.8 mW at tt.
     - moderate
     - Third PI budgeted at 8.5 mW (F5).
     - PI bench (power_mw).
   * - E12
     - term_replica was simulated from its file and was not in the sign-off's
       netlist.
     - moderate
     - term_replica is a listed cell, and the replica bench reads it from the
       netlist that the sign-off writes.
     - benches/replica.py; tests/test_replica.py (a netlist without it fails).
   * - E13
     - The second PI's duty loops, high-impedance shapers and area were the
       common cause of E2, E3, E5, E7 and E11.
     - serious
     - The third PI: CML input buffers, sign multiplexers ahead of them,
       drain-steered units, one limiter and a converter without loops.
     - blocks/pi.sp; the PI bench and the lane at every corner.
   * - E14
     - The model's calibration search ran its second step one code above
       term_cal's, the logic bench chose its in-range references with that
       search, and the range was never stated in ohms.
     - moderate
     - The model runs term_cal's search decision for decision, the datasheet
       states the range in ohms, and the logic bench tries references 1 %
       inside and outside each stated end at plus and minus 3 sigma of
       comparator offset.
     - tests/test_rtl_cal.py (term_cal in Icarus against the model); cocotb
       case calibration_range; blocks bench (cal_range_low_ohm,
       cal_range_high_ohm).
   * - E15
     - No planted fault moved a row of the model.
     - moderate
     - A PI unit whose tail is drawn twice as wide, aimed at phase_margin.
     - [[fault]] in signoff/moirl.toml, rerunning the blocks bench at the
       three corners.

Review of the third plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - CML buffers of 2 kohm with only gate and wire load leave the clocks
       trapezoidal at the pairs, with steps of 4.8 to 66 ps at ff.
     - serious
     - A defined rounding time constant with omega tau at least 1.5 at ff
       -40 C, and degenerated unit pairs.
     - PI bench at ff (pi_step_min, pi_step_max).
   * - F2
     - A standard-threshold steering switch gated at VDD leaves the pair 55 to
       118 mV short of saturation.
     - serious
     - lvt steering switches and a lower buffer common mode.
     - Headroom runs at ss 125 C and ss -40 C 1.71 V (design notes).
   * - F3
     - A unit array kept device for device from the second PI would walk its
       extraction in 18 to 27 CPU-minutes a corner.
     - serious
     - Single-gate unit tails and a 2 ns hold, for a walk budgeted at 6
       CPU-minutes a corner on the extraction.
     - PI bench CPU time in the closing CI run.
   * - F4
     - A static trim cannot hold the duty of a mirror converter, and the sign
       multiplexers turn an input duty error into its complement in half the
       quadrants, which a row judged at two codes does not see.
     - serious
     - A converter symmetric by construction, and duty judged on every output
       at every code.
     - PI bench (duty at every code).
   * - F5
     - The 6 mW budget is short for both pairs of every unit biased, four
       buffers, converters and drivers.
     - moderate
     - Budget 8.5 mW.
     - PI bench (power_mw) at tt.

Review of the third PI
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The PI rows and the model's tables were read while the PI still
       moved: the walk read each code 1 ns after a change and moved every
       2 ns, and the converter's 4 ns coupling carried the walk's charge. At
       ss the same step read 9.70 ps in the walk and 7.87 ps in the settling
       pass of the same run.
     - serious
     - Every code is held 6 ns and its phase read on the first rising edge
       at or after 5 ns, in the PI, blocks and lane benches alike. Codes read
       after the walk and after rest must agree within 1 ps, and the long
       holds of the settling pass, which steps down across every sign-flip
       code with holds of 12 ns, must not move by over 0.5 ps after 5 ns, or
       no table figure is printed.
     - PI bench (overlap_ps, hold_drift_ps, pi_monotonic, pi_step_min,
       pi_step_max, pi_duty, pi_settle); blocks and lane benches
       (pi_table_overlap_ps); tests/test_pi_bench.py and
       tests/test_pi_table.py.
   * - G2
     - t_PI averaged in the wait for the output's next edge (about 0.5 ns),
       which the signed-vote run already counts, and left out the code
       register and the code wires.
     - moderate
     - t_PI is the PI's own delay from a code change until the outputs carry
       the new phase, without the wait, plus the code register's
       clock-to-q and the code wire from a transistor run of the kit's
       flop at the corner.
     - PI bench (t_pi_ps, pi_delay_ps, register_delay_ps); the stand-in
       tests of tests/test_pi_bench.py and tests/test_pi_register.py.
   * - G3
     - The lane's vote zero was interpolated from offsets of -4, -2, +2 and
       +4 codes, so it read exactly 0.00 whenever the votes at plus and minus
       2 were unanimous.
     - moderate
     - The edge code steps through -4, -2, -1, 0, +1, +2 and +4, and the lane
       prints the two offsets that bracket the zero and whether both were
       unanimous, in which case the figure is a bound of half a step.
     - Lane bench (vote_zero_steps, vote_zero_bracket_steps,
       vote_zero_unanimous); tests/test_measure.py and tests/test_lane.py.
   * - G4
     - CI took 46.3 minutes, the PI walk being the serial part of the PI,
       blocks and lane benches and of the fault run on the blocks bench.
     - moderate
     - The walk runs as two segments from rest, side by side, each with
       its own start.
     - CI wall time in the closing CI run.
   * - G5
     - The PI's duty followed the process's n and p skew: 48.3 to 48.6 % at
       sf, so the lane did not start there, and 50.9 % at fs.
     - serious
     - Both edges of every output are timed by rising crossings at the two
       coupled inputs of the converter, through identical chains joined by a
       set-reset gate.
     - PI bench (pi_duty) at tt, ss and ff; make skew (PI bench and lane at
       sf and fs, recorded in the design notes).
   * - G6
     - No bench walked the PI at ss -40 C 1.71 V.
     - serious
     - benches/crossings.toml walks it there. It does not settle within the
       PI bench's run (H4), and the drawn PI must meet its rows there.
     - make crossings; crossing_ss_cold_pi and pi_layout in
       signoff/pending.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges (ss -40 C 1.71 V and ff 125 C 1.71 V) and with
the passives against the transistors (ss 125 C 1.71 V with low resistors
and capacitors, ff -40 C 1.89 V with high ones), on the schematics of
ea0fcd5 and then on the mended blocks. The sign-off corners are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss -40 C 1.71 V the slicer's 0.6 um reset devices left the latch
       nodes about 200 mV apart, so it repeated its last decision against a
       20 mV input, and the demux deck lost 10 of 160 bits.
     - serious
     - Reset devices of 1.5 um and an lvt input pair: 265 ps to resolve
       20 mV there, 244 ps at ss 125 C.
     - make crossings (slicer and demux decks); slicer_resolve and
       demux_bits in CI.
   * - H2
     - At ss -40 C 1.71 V the termination replica's select and swap switches
       were off at mid-supply, the comparator inputs sat up to 60 mV off
       their node, and the blocks bench stopped.
     - serious
     - lvt signal switches of their own, 4/0.42 um pfets so that they leak
       little at ff 125 C.
     - make crossings (blocks bench); the blocks bench in CI.
   * - H3
     - The clock receiver's skew was 12.9 ps at ss -40 C 1.71 V and 5.3 and
       5.6 ps with the passives against the transistors, against 5 ps.
     - moderate
     - The keepers across c2 and d2 and on the outputs that mend the cold
       crossing, taken out with the second PI, are back.
     - make crossings (clkpath deck); clock_skew in CI.
   * - H4
     - At ss -40 C 1.71 V the PI's outputs still moved after 56 ns from
       rest, so neither the PI bench, the blocks bench nor the lane runs
       there; at ff -40 C 1.89 V with high passives one long hold moved
       0.507 ps against 0.5 ps.
     - serious
     - Open. The converter's trip reference recovers from the power-up kick
       over about 60 ns at the cold crossing.
     - crossing_ss_cold_pi and crossing_ff_rc_high_pi in signoff/pending.
   * - H5
     - At ss 125 C with low passives the PI's steepest step is 1.32 nominal
       steps against 1.23 at the sign-off corners, and the reset gains left
       49.4 deg of phase margin.
     - serious
     - model/gains.py designs the one gain set over the sign-off corners and
       the crossings where the PI settles.
     - make crossings (phase_margin); tests/test_gains.py.
