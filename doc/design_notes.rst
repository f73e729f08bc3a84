Design notes
============

Each note is a failure met while building the slice, with its cause and the
fix that went in.

Logic
-----

FIFO overrun at a fill of two
   With the usual two full-cycle synchroniser flops on the write pointer, up
   to three words were in flight behind the fill that the reader could see, and
   at a fill of two the writer overwrote an unread entry of the 4-word FIFO.
   The latency bench showed it as a PI code change with no probe word in
   flight. The first synchroniser stage now clocks on the falling edge, which
   leaves at most two words in flight and still gives 4 ns to resolve. A slip
   at a fill of three drops the one entry that could be overwritten.

Latency over budget with a registered FIFO read port
   A registered read port put the loop latency at 7 word clocks against the
   budget of 6. The read port is now unregistered, so the filter's own input
   register is the first one after the FIFO, and the PI decode shares the
   filter's output register.

Words of one capture taken as one window
   wire_rx first took the four demux words of one rxclk_250 capture as one
   8-UI window. The frame enable reaches the clk_db and clk_e demuxes later,
   so their words hold newer samples and the votes were formed from bits out
   of order. wire_rx now holds the clk_db word's last bit and the clk_e word's
   last two bits for one capture, and the newest sample gets no extra clock.

Benches that shared the logic's mistake
   The RTL benches drove the demux words with the same one-window map as the
   logic, so they passed with the wrong alignment. They now drive the map of
   the transistor demuxes. The alternating probe word of the latency bench
   also looks the same shifted by one or two samples, so the bench checks the
   exact vote count of each probe and the vote tests use random words.

Icarus and $isunknown on a concatenation
   Icarus Verilog 13 returns 1 from $isunknown on a concatenation even when
   every bit is known. The benches test for unknowns with an XOR reduction
   compared against 1'bx instead.

The vote tree did not fit a 250 MHz cycle
   The vote tree, the add of the two halves and the vote-ring write took 6.8
   to 8.7 ns at ss_100C_1v60 in an estimate with the flow's synthesis, against
   a 4 ns cycle, because the kit's full adders take 1.0 to 1.2 ns a level
   there. The ring write and the pointer now move at the capture, and the
   votes are summed over the next two 250 MHz cycles into a store of each
   word's count and its pair count with the word before.

The filter did not fit a word clock
   The ring read, multiply, saturating frequency add, accumulator add and
   decode took 16 to 31 ns against 8 ns. The filter now holds radix-8 partial
   products in one register and a carry-save sum with a carry-select decode in
   the next, with the integral path one word clock behind the proportional
   one. The model follows bit for bit, and the loop latency rose from 3.46 to
   3.96 word clocks, inside the budget of 4. The flow's closing of this timing
   is not done yet.

Freeze one word late
   With two filter registers the first freeze held the first one, and the
   cocotb freeze case saw the code move after the freeze write. Freeze now
   holds the second register.

Trip codes rounded the wrong way
   Rounding the mean of the straight and swapped trip codes half up left
   term_up 2 codes off at +-24 mV, because each trip code sits on average half
   a code above the crossing. Taking half a code off and rounding down gives
   the exact codes.

Register writes lost after reset
   Writes in the first word clocks after rst_n rises vanish in the reset
   synchronisers, so the cocotb bench waits 4 word clocks before it uses the
   register port.

The plant gave each wire its neighbour's stream
   The plant's table slots (victim, left, right) did not match its stream
   indices, so every wire carried its left neighbour's data. The vote-sign
   case showed it (wire 0 did not move and wire 1 followed wire 0's step). An
   explicit slot-to-stream map and a test with unequal neighbour amplitudes
   fixed it.

Slow Icarus runs
   The cocotb bench first cost about 2 CPU-seconds a simulated microsecond,
   past its 3-minute budget, and for loops in the RTL's processes ran slowly
   in Icarus. Vector forms in the RTL, constant slices per slot in the
   bench's player and a look-up table for the PI decode brought the bench
   to about 2.5 minutes.

Loopback tested only the generator and the checker
   In loopback the generator's word replaced each wire's word at its checker,
   so the lock check passed any wire that toggled. moirl_rx now sends the
   generator's words on tx_word (one word a word clock, bit 0 first, held at 0
   outside loopback), and the checkers and lock checks read the received words
   in every mode. The cocotb bench closes tx_word onto every wire. A copy of
   moirl_rx with the old wiring fails the case loopback_open (the eight odd
   wires, which carry inverted PRBS7, lock), and the present logic locks none.

The Icarus training bench's loopback write was lost in reset
   tb_training.sv wrote CTRL one falling edge after rst_n rose, before the word
   clock's reset synchroniser let go, so its loopback case had always run in
   mission. It showed once the bench closed tx_word onto the wires (every wire
   read zeros, LOCK 0000). The write now waits two word-clock edges.

The reset test lost a fault when prbs_word went away
   The reset test caught a generator flop without reset through the prbs_word
   output. With the generator behind tx_word, which is 0 outside loopback, the
   faulty copy passed. The reset test now sets loopback during its short
   training and requires tx_word known and non-zero.

The model's calibration search ran step two one code high
   The model averaged step one's trips as (a + b + 1) // 2 where term_cal
   takes (a + b - 1) // 2, and the logic bench chose its in-range references
   with that search. The model now runs term_cal's search decision for
   decision (model.plant.calibrate), and tests/test_rtl_cal.py runs term_cal
   in Icarus on the plant's replica tables and requires the same decisions,
   trips and codes on 9 references at +24 and -24 mV on two replicas. A copy
   of term_cal that rounds up fails that comparison.

term_cal keeps an older term_up after a failed step one
   start does not reset the codes, so after a retrain whose step one cannot
   trip, TERM shows term_dn at its end code with term_up from the calibration
   before. cal_fail is set in that case, so it was left; the logic bench
   resets before each calibration case, as moirl_rx does before training.

Channel
-------

Skin effect raised the line impedance
   The first skin-effect target, sqrt(1 + jf/fs) with fs at 1 GHz, added about
   200 pH/mm of internal inductance and raised both the line impedance and
   its delay. The corner moved to 3 GHz and the external inductance was cut so
   that the total at 5 GHz is unchanged (325 pH/mm).

Negative branch resistance in the skin fit
   A plain least-squares fit of the R-L branches gave a negative resistance for
   some pole sets and 9 % error at 20 GHz. The fit is now non-negative least
   squares with poles at 3, 12 and 60 GHz, within 5 % from 10 MHz to 20 GHz.

Dielectric loss fell away at low frequency
   With two R-C branches the loss tangent dropped to 0.003 at 100 MHz. A third
   branch at 0.2 GHz holds it between 0.019 and 0.021 from 0.3 to 20 GHz.

Far-end crosstalk too low on an outer layer
   Couplings typical of an outer layer (inductive 0.24, capacitive 0.08) gave
   only -36 dB of far-end crosstalk, because the line's resistance outweighs
   its inductance at 1 GHz. The trace is modelled as an inner-layer line, where
   the two couplings are equal, and a coupling of 0.36 gives -26.0 dB.
   Near-end crosstalk is then -19.4 dB, which does no harm here because all
   three drivers sit at the same end.

The loss is mostly resistance
   At 12 mm and 50 ohm, 4 dB at 1 GHz needs a very thin line (2 um by 2 um
   copper, 4.2 ohm/mm), so S21 is already -3.5 dB at DC and the line carries
   about 50 ohm of series resistance. This was kept, because it is what such a
   line is. The eye closes mostly by crosstalk and the resistive divide, and
   the driver and termination see 50 ohm of DC resistance in the path.

Driver, termination and reference
---------------------------------

Poly resistor multipliers do not scale resistance
   The m and mult parameters of the kit's poly resistor subcircuits leave the
   resistance alone in ngspice (mult only enters the mismatch term), so a leg
   of 24 units measured as one unit. Legs are built from explicit unit
   resistors in series and in parallel.

Netlist expansion grows with instances
   Each instance of a subcircuit holding kit devices makes ngspice's netlist
   expansion slower than linearly: 64 rx_term instances took 84 s and 20
   tx_sst instances 172 s to read in. The sweeps use one instance and step
   the code or enable sources with alter inside .control (1 s and 4 s).

Termination loaded the pad
   The first rx_term added 143 fF at the pad at code 32 and 244 fF at code 0,
   because the drains of the off switches hang on the pad through their poly.
   Smaller code-leg switches, a larger always-on base with wide switches, and
   narrower poly bring it to 79 to 87 fF at the calibrated codes.

Small-signal resistance above the DC value
   With the smaller switches the small-signal pad resistance rose to 53.4 ohm
   while the DC resistance stayed at 100 ohm a half, because the switches sit
   in triode. Moving conductance into the wide-switch base brought it to
   51.4 ohm.

Driver pull-down low at ff
   With one poly resistor shared by both output devices the ff pull-down was
   43.4 ohm, because the nfet moves more over corners than the pfet. Each
   device now has its own poly, with a smaller share on the nfet side
   (46.1 ohm at ff).

Crowbar current in the driver
   With a 1 um NOR pull-down both output devices conducted together during a
   transition and the driver drew 12.1 mW at tt. Stronger NOR pull-down and
   NAND pull-up devices turn the old device off first.

Reference divider mismatch
   vref_div built from the narrow 1.41 um poly had 4.9 mV of sigma over 20
   samples. The 5.73 um form has 1.2 mV.

Ideal switches in AC fixtures
   ngspice's ideal switches lose their on state in an AC analysis, so a test
   fixture read its legs as off. The termination fixtures use conductances set
   by the code pins instead.

Termination replica
-------------------

Kickback moved the trip in both orientations
   vref went straight into the comparator's swap while the node passed a
   select switch, so the slicer's kickback settled differently on its two
   inputs and moved the trip by 16 to 20 mV both ways. vref now passes a copy
   of the select, one switch on and one off.

Enable drivers too small
   With minimum gate drivers, including the one on the 128 um pull-up base
   switch, the node was 2 mV short 3.8 ns after an enable at ss. Each driver
   is sized to the switch gate it drives.

The 64 by 64 table was slow
   Separate operating points cost 145 s at tt. At ff the kit's 0.15 um nfets
   of 0.75 um and wider took 5 to 10 times the Newton iterations at -40 C.
   Driver nfets built from 0.42 um fingers, codes stepped in Gray order and
   device bypass bring the table to 13 to 25 s a corner, and bypass moved no
   node by more than 0.1 uV.

vref under kickback
   The slicer's kickback holds vref 0.9 to 1.5 mV above its DC value just
   before each decision, so the model takes the value the comparator sees in
   the transient.

Switches off at mid-supply at ss -40 C
   At ss -40 C 1.71 V (a crossing of the specification's ranges, outside the
   sign-off corners) both halves of the select, reference and swap switches
   were nearly off at the 0.85 to 0.95 V that they pass. The comparator
   inputs kept the slicer's kickback and sat up to 60 mV above their node
   (0.943 V against 0.879 V at code 33), and the blocks bench stopped there.
   The slicer's larger reset devices (below) made it worse, but the old
   slicer also left 20 mV. These switches now have lvt devices of their own
   (term_replica_switch), and the enable switches keep theirs. With the lvt
   pfet at its shortest length (2/0.35 um) the node at ff 125 C 1.71 V sat
   3 mV off, over the bench's 1.5 mV, and at 0.5 um ss -40 C failed again.
   At 4/0.42 um the largest node error is 0.34 mV at ss -40 C and 1.32 mV at
   ff 125 C, and 0.11, 0.31 and 0.13 mV at tt, ss and ff (0.51, 0.70 and
   0.24 mV before), with the same flip codes (the replica alone at each
   corner, outside CI).

Block simulations for the model
-------------------------------

Gains written by the benches per corner
   The blocks and lane benches chose kp and ki per corner from that corner's
   model, and the logic's training wrote them into GAINS, while a part runs on
   the reset values of regs. With the first PI's tables and a stand-in PI
   delay of 1 ns, the reset gains of that time (kp 56, ki 43) left 38.1, 17.8
   and 41.1 degrees of margin at tt, ss and ff (blocks bench at each corner,
   outside CI). model/gains.py now chooses one set at the steepest edge-mixer
   step of the three corners with the longest loop delay of the three and
   writes it as KpReset and KiReset; the benches read the reset values from
   rtl/regs.sv and the training writes nothing. On those same first-PI tables
   it chose kp 24, ki 30, with 55.1, 50.1 and 55.6 degrees and 0.139, 0.141
   and 0.141 UI of tracking error.

Gains at the passives crossing
   At ss 125 C 1.71 V with low resistors and capacitors the PI's steepest
   edge-mixer step is 20.58 ps, 1.32 nominal steps against 1.23 at the
   steepest sign-off corner, because the buffers' RC poles round the clocks
   less. The reset gains of that time (kp 42, ki 29) left 49.4 deg there
   (blocks bench, make crossings). A part does not know its corner, so
   model/gains.py now takes the design inputs at the sign-off corners and at
   the crossings where the PI gives a settled table (ss -40 C 1.71 V is left
   out, see the PI's notes), and holds 51 deg at the steepest table with the
   longest delay. From the blocks bench's runs of 2026-12-23 it chose kp 39
   and ki 28: 51.5 deg at that crossing and 53.4 to 54.2 deg at the sign-off
   corners in the model, for about 0.12 UI of tracking error at the design
   point.

PI delay missing from the latency
   The margin and the tracking run stopped at the code register. The loop
   delay is now M + t_PI/T in both margins and in the signed-vote run, and a
   test holds the margin lost to 2 ns at F·ωnT/4 in the formula and within
   0.2 degrees of it in the discrete loop.

vref sag in the slicer bench
   Kickback from four slicers on the real vref_div pulls vref 5.6 mV down in
   the first nanoseconds at ss, so +-20 mV about VDD/2 was only about 14 mV
   about vref on later edges, and 8 of 20 samples decided wrongly. The bench
   centres each judged bit on vref measured at its edge in a first run.

A maximum step of 2 ps
   tran with a 2 ps step forces a 2 ps maximum step, and the slicer-instant
   search took 97 s. A 10 ps step moves the instant by 0.5 ps and takes 31 s.

The clock path's run was the longest wait
   The clock path from rest (46 ns of the lane's own slice) took 3.6 minutes
   alone and up to 6 under load, longer than every other block simulation, so
   the lane and every planted fault that moves a block waited for it. The
   demuxes' flops hold 40 % of the slice's devices and load no clock: each
   demux's clock pin drives only its clock buffer. The clock path now runs on
   the slice with each demux cut to that buffer, taken from demux4's own
   netlist, and the nets that the demux drove held by 1 Mohm. On the same
   deck at tt the four outputs' delays moved by at most 0.04 ps, their duty by
   0.02 % and the settle time by under 0.1 ps, and the run took 2.3 minutes
   against 3.6 (two runs side by side, outside CI).

The clock path's edges jittered at ff
   The first sign-off run with the cut slice failed at ff: clk_d "still moved"
   by 3.0 ps over the last 8 cycles (the whole slice had shown 1.7 ps there
   and passed). The delays did not drift; they jittered by +-1.5 ps from cycle
   to cycle about a flat mean, because the solver's 20 ps steps cut the fast
   ff edges unevenly. At a 10 ps maximum step the spread over 8 cycles is
   0.02 ps at ff and 0.00 at tt, every delay moves by 2.4 to 2.7 ps (the bias
   of the 20 ps step), the ff settle time reads 13.7 ns against 15.7, and the
   cut slice at 10 ps still runs in 2.7 to 2.9 minutes against 3.6 to 4.2 for
   the whole slice at 20 ps. The lane's planned settle margin went from 8 to
   12 clock cycles, since the lane at ff had settled 5.8 ns after the clock
   path's own run.

PI table in two halves
   Walked in two halves side by side, the second half's first code came from
   the operating point and landed up to 2.2 ps off the whole walk. Each later
   half now starts one code early and drops that row, and the halves agreed
   with the whole walk within 0.6 ps on the PI before its output duty loops.
   With the duty loops, in the sign-off run at tt, the halves and the pi
   bench's whole walk still agree within 0.12 ps on clk_db and clk_eb, but one
   code of clk_d (57) and one of clk_e (40) read 4.4 and 6.1 ps apart: the
   phase read 3 ns after a code change depends on how long the slow loops have
   run. The rows keep the pi bench's whole walk (smallest step 8.8 ps at tt,
   where the halves give 11.1 ps), and the model keeps the halves.

Clock receiver
--------------

Duty cycle drift through the inverter chain
   Without a loop the inverter chain missed the duty-cycle target at ss (outb
   at 52.5 %, 17 ps of skew), because each stage's rise and fall imbalance
   adds up. A loop compares the averages of out and outb and trims the second
   stage's trip point.

Slow start of the duty loop
   The loop's reference and input bias took 10 to 15 ns to settle and the trim
   started at 0 V, so start-up passed 35 ns. Lower-value resistors and loop
   capacitors split between the rails start the loop near mid-supply.

Amplifier overdriven by ripple
   The loop's plain differential pair was overdriven by the 0.1 V of 1 GHz
   ripple left on the averages and balanced the wrong quantity. Poly
   degeneration of the pair fixed it.

Averaging one output misreads duty
   Comparing the average of one output against VDD/2 misreads duty by about
   1 %, because the edge shape and overshoot move the average. The loop
   compares out against outb, where that error cancels.

A reworked receiver
   The next notes are from the rework of the receiver that the lane now uses,
   with a loop on each output.

One loop could not hold both duty cycle and skew
   With the real load of sixteen PI inputs, the output drivers' rise and fall
   delays differ by -21 to +12 ps over the corners. A single loop balancing
   out against outb then left 48.7 % duty, 15.6 ps of skew and 41 ns of
   start-up at tt. Each output now has its own loop against mid-supply, and
   keepers on out and outb line up the two paths' mean delay.

No loop-free receiver was good enough
   A replica-biased inverter chain moved duty from 45 to 55 % between ff at
   -40 C and ss at 125 C, because one stage's rise and fall imbalance swings
   from -17 to +20 ps. A pseudo-differential input stage, the pad against its
   own DC level, switched only partly at ss (40 to 60 %). Both were dropped.

Slow input bias at cold
   At ss and -40 C the input bias (a slow replica node on 200 fF and 29 kohm)
   left the chain static for about 12 ns, the loops wound up to the rails and
   start-up passed 44 ns. The bias resistor is now about 6 kohm, with a 4 by
   4 um decoupling capacitor and a replica of twice the size.

Loop amplifier tail in triode
   The amplifier's tail of W/L = 1 sat at 0.05 to 0.25 V, so the loop was
   slew-limited and went into a limit cycle at ss and 125 C. The tail is now
   4/0.5 um and the pair is a degenerated lvt pair.

Averages too slow
   Averaging over 1 to 2 ns made the loops ring, and start-up reached 24 to
   29 ns at ss. Two poles of about 0.4 ns bring it to 15 ns.

Skew at ss and -40 C
   At ss and -40 C, 1.71 V (a crossing of the specification's ranges, outside
   the sign-off corners) the transmission-gate path of the phase splitter
   loses about 43 ps of high time, the two trims settle far apart and the
   outputs are 13.2 ps apart, against 5 ps. Stronger keepers and a larger
   splitter did not help. A splitter without a transmission gate is the next
   step.

The reworked receiver stalled the PI at ss
   With the reworked receiver, the PI's data mixer at code 0 never toggled
   clk_d at ss in the lane, while the edge mixer ran. The cause was a false
   operating point: ngspice met a singular matrix at the edge mixer's summing
   node, and its gmin stepping settled with about 65 V across one xhigh_po
   shaper resistor, where that model's body resistance is negative. The state
   held through the transient and pinned the I input at -0.45 V. The shaper and
   the receiver now use high_po resistors sized to the same value at tt, and
   the operating point is normal. The converter's own xhigh_po feedback
   resistors stay, because high_po there moved the ss steps by about 6 ps.

Skew at ss -40 C came from the trims
   At ss, -40 C, 1.71 V the receiver's two loops settled at 1.16 V and
   0.73 V, so one trim ran on its NMOS leg and the other on its PMOS leg, and
   outb came 8 to 11 ps late in the lane's clock path. An lvt NMOS in the
   transmission gate made it worse, and keepers of 1/2.67 um on the splitter
   latched it. Keepers across c2 and d2 of 1.25/3.34 um bring it to 3.6 ps;
   1.5/4 um made the loops ring and the start-up 22 ns.

Output keepers pulled the duty low
   With 1.5/4.2 um output keepers both outputs settled at 49.75 % at ss -40 C
   (skew 7.1 ps on the clkpath deck). At 1/2.8 um they sit at 49.9 to 50.1 %.

The receiver's skew does not reach the PI's outputs
   The mixers take I and Ib as a pair, so the receiver's skew moves both
   crossings together and only the difference between I's and Ib's duty
   reaches the PI's output. Receiver skews from -2.9 to +3.6 ps left the
   PI's output skew at -3.4 to -5.0 ps. Start-up at the PI's outputs follows
   the PI's own duty loops.

The PI did not start at ss -40 C
   In the lane's clock path from rest the receivers started at ss, -40 C,
   1.71 V, but neither the first PI nor an unfinished copy of the second gave
   an edge on any output in 44 ns. The finished second PI has not been run
   there yet.

The cold-crossing keepers are back
   The keepers of 1.25/3.34 um across c2 and d2 and of 1/2.8 um on the
   outputs had been taken out again because the second PI's duty loops did
   not settle behind them at ss. The third PI has no loop. With these keepers
   the clkpath deck holds 4.5 ps of skew at ss -40 C 1.71 V (12.9 ps before),
   3.1 and 2.5 ps with the passives against the transistors (5.3 and 5.6 ps
   before) and 0.6 to 2.9 ps at the three corners, with duty within 49.8 to
   50.2 % and start-up within 16.8 ns everywhere. The receiver's delay grew
   by about 40 ps.

Slicer, demultiplexers and divider
----------------------------------

Slicer too slow with a NAND output latch
   The first slicer had a NAND SR latch and an 8/0.3 um input pair, and took
   406 ps at tt and 423 ps at ss to resolve 20 mV. The NAND latch adds two slow
   gate delays after the regeneration, and the long pair and 2 um latch pfets
   loaded the latch. An 8/0.15 um pair, a 12 um tail, 1 um latch pfets, 0.6 um
   reset devices and an output stage that pulls each output up straight from
   its StrongARM node give 288 ps at ss.

Demux bench sampled on the data transitions
   The first demux bench centred its input symbols 50 ps after the source
   clock edge. At ss the clock reaches the slicers 138 ps later and the
   StrongARM integrates after its edge, so the samples fell on transitions and
   73 of 160 bits were wrong. The symbols are now centred 150 ps after the
   edge. The blocks were not at fault.

Offset search lost its state at each reset
   Every reset in an ngspice control block opens a new plot and drops its
   vectors, so the bisection state is kept in shell variables.

A wrong decision gave no figure
   The resolution measure looked for each output's crossing after its clock
   edge, and a slicer that decided the wrong way printed nothing, which reads
   as a broken run rather than a failed row. An edge whose outputs do not both
   reach the right side within the cycle now counts as a whole clock period.

The slicer repeated its last decision at ss -40 C
   At ss -40 C 1.71 V the 0.6 um reset devices left the two latch nodes
   about 200 mV apart at the end of the 460 ps reset, and the slicer repeated
   its last decision against a 20 mV input of the other sign. The slicer deck
   read a wrong decision (1000 ps) and the demux deck lost 10 of 160 bits.
   Reset devices of 1.5 um clear the latch there (440 ps to resolve 20 mV),
   and an lvt input pair brings that to 265 ps, and to 244 ps at ss 125 C
   (313 ps before). The offset over 20 samples went from 7.38 to 5.65 mV
   sigma at tt on the slicer deck. The PI bench's copy of the slicer's clock
   devices follows the new reset devices. The added clock load raised the
   PI's power at tt from 8.56 to 8.61 mW and its reading 1 ns after a code
   change at ss from 2.10 to 2.27 ps (CI runs of 6648863 and 8a22647).

Phase interpolator
------------------

Starved unit tails
   With the pair gates centred at VDD/2 the tail node sat near 50 mV and the
   units gave about a third of their current. A poly divider to VDD in the
   input shaper lifts the gates to about 0.7 VDD.

Uneven steps from fast input edges
   Full-swing clocks switched the pairs too quickly, and the first cut had
   steps of 9.9 to 20.4 ps. A slower input RC (about 14 kohm on the gate load)
   and long narrow pairs (0.42/0.7 um) give 13.5 to 21.9 ps at tt.

Large steps at the quadrant boundaries
   The idle axis's floating tail let its pair leak a little of that axis,
   and the leak changes sign at every quadrant boundary, so steps reached 24
   to 31 ps. A small pfet in each unit pulls the idle tail to VDD.

Slow start of the CML-to-CMOS stage
   The AC-coupled converter took about 4 ns to settle from an unbalanced
   operating point. The bench clocks start at mid-rail, and the feedback
   resistor and coupling capacitor went from 74 kohm and 72 fF to about 30 kohm
   and 50 fF.

Multiplier refused on a hierarchical input stage
   ngspice refused m=15 on a pi_input built from sub-instances, so pi_input is
   written flat.

Code-dependent offset after a code change
   A small duty-cycle asymmetry of the clock inputs gives the mixer output a
   code-dependent DC offset that the AC coupling removes slowly, so half a
   nanosecond of settling left alternating step errors of about 4 ps. The
   bench settles for 1 ns at each code.

Steps too uneven for the loop
   The loop's gains must keep 50 degrees of margin at the largest local step,
   and with steps of 13.5 to 21.9 ps at tt and up to 29.3 ps at ss the gains
   fall far enough that the 200 ppm ramp is tracked to 0.19 and 0.32 UI. Two
   causes were found. Each unit steered its tail to one pair and left the
   other pair off, so the gate load on each shaped clock followed the code and
   moved each axis' crossing by about 30 ps a quadrant. Keeping both pairs of
   a unit on and steering their drain currents holds the shaped swings within
   1 mV. The CML-to-CMOS converter's delay also follows the mixer's amplitude,
   which dips to 0.7 of the axis value in mid-quadrant, by 18 to 35 ps, and no
   unit weighting can cancel it because it is the same in every quadrant. With
   the pairs always on, weighted units and no latch in the converter, the
   steps were 11.7 to 20.4 ps at tt and 9.8 to 24.9 ps at ss, but 22.5 ps with
   7.4 % duty error at ff, so that variant was not taken. The converter needs
   a higher-gain differential first stage. The tracking row stays open.

Output duty through the converter
   The PI's outputs held 51.2 to 51.4 % of duty at ss in the lane, outside the
   50 +-1 % that the lane's settle rule asks of clk_d and clk_db. A trim that
   moved both edges of an output moved the phase table while the loop
   settled, and a trim on the converter's second stage wound up to a rail
   at the operating point. Each output's falling edge now passes a stage whose
   pull-up is starved by its own duty loop, so only the falling edge moves.

The output's average misreads its duty
   Each PI output's average reads 0.5 to 0.9 % below its duty at the 50 %
   crossing, because the slicer's clocked tail loads the upper part of each
   edge more than the lower part. The loops' reference sits 0.5 % below
   mid-supply.

Fast duty loops wound up at start
   Fast loops wound up in the first nanoseconds, while the receiver was still
   settling, and then rang. A 4 to 6 uA weak-inversion tail on each loop's
   amplifier limits the wind-up.

The PI bench read the phase while it still moved
   The PI bench read each code 1 ns after its change, but at a quadrant
   boundary the phase moves for about 2 ns more while the axis that changed
   sign settles, so the largest step depended on the PI's absolute delay. The
   bench now waits 20 ns for the loops, holds each code 3 ns and reads it 2 ns
   after the change.

Judging all four outputs
   Judged on clk_d alone the first PI's largest step at ss was 29.3 ps. Judged
   on all four outputs it is 31.3 ps (clk_eb).

PWL alter with a shell variable
   In ngspice 45, `alter @v$pin[pwl] = vec` is ignored without a message when
   it holds a shell variable. `alter v$pin pwl = vec` works.

The second PI: sign select ahead of a slow shaper
   With the sign select ahead of the RC shaper, every quadrant change left the
   flipped axis settling for several nanoseconds. The select now follows the
   shaper.

The second PI: shared shapers coupled the mixers
   With one pair of shapers for both mixers, a sign change in one mixer kicked
   the shared shaped nets by 3.4 mV and moved the other mixer's output by 12 ps
   for about 2 ns. Each mixer now has its own shapers.

The second PI: triangle shaping against start-up
   A 2 ns shaping time constant needed about 11 ns to settle within 1 mV. It
   is now 0.7 ns, with a divider to each rail setting the pairs' common mode.

The second PI: a limiting stage without gain
   A 2 um pair at 200 uA gave a gain of 1.2, and the converter's delay then
   followed the code by 7 to 9 ps. Three stages with 8 um pairs fixed it.

The second PI: a five-transistor converter
   The converter swung only down to its tail node, recovered slowly, and its
   delay followed the code by 8 ps. A mirrored rail-to-rail stage, one for
   each output, replaced it.

The second PI: the duty trim fought the rising edge
   The starved pull-up of the falling-edge trim fought the pull-down during
   the rising edge. Widening the pull-down from 0.7 to 4 um, and reading each
   code 2 ns after its change, removed it.

The second PI: a one-sided trim
   The trim can only lengthen the high time. The inverter between the
   converter and the trim at n 1 um and p 4 um parked the outputs at 53 to
   54 %. At 2 um and 2 um it is 45.5 % before the loop. The loop's tail went
   from 6 to 24 uA.

The second PI: the solver's step pattern
   At a 20 ps maximum time step the step errors repeated every quadrant. At
   10 ps they stay under about 1 ps.

The second PI: tail margin at ss
   The largest unit's tail (11 eighths) had 23 mV of saturation margin at
   125 C. The pairs' common mode is now about 60 mV higher, which gives 66 mV
   at ss 125 C and 134 mV at ss -40 C.

The second PI: steps over a quadrant
   With equal units the steps ran from about 10 to 19 ps. Weighted units (in
   eighths of 25 uA: 11 9 8 8 7 7 7 7 7 7 7 7 8 8 9 11) leave a slope from
   about 17 to 12 ps within each quadrant, because the RC-shaped clocks are not
   symmetric in time and the decode reverses the unit order every other
   quadrant.

The second PI's duty at ss in the lane
   With the duty loops' reference 1 % below mid-supply, clk_d held cycles of
   up to 51.13 % at ss in the lane, and the lane's settle rule failed at
   74 ns, while at tt its cycles ran from 49.37 to 50.58 %. The pi bench gave
   a mean of 49.8, 50.6 and 50.0 % at tt, ss and ff, so the gap between an
   output's average and its duty at the crossing moves with the corner. With
   the reference at 1.2 % the clock path's own run at ss still moved 2.0 ps
   over its last 8 cycles, past its steadiness guard. The loops compare each
   output's average with a fixed fraction of the supply, which cannot follow
   the corner's edge shapes, so the lane keeps the first PI until the second
   one's duty loop is redesigned.

Drawing the PI
   The layout script met a series of rule slips, each mended in the script:
   a MIM's top-plate contact too near the plate (the top plate now leaves on
   met4 and drops to met3 1.34 um clear), too little met3 and met4 around via3,
   npc spacing between neighbouring resistor heads (one npc over each run of
   resistors), a spine too near a riser of its own net, latch-up with taps
   every 20 um (now every 10 um), spine vias under a MIM's bottom plate that
   shorted outputs to vdd, overlapping vias where pins met from above and
   below, and notches between via landings on narrow met2 tracks. Magic flags
   a res_high_po bar shorter than 0.51 um, so the duty loops' source resistors
   went from 0.5 to 0.52 um. A net that sat on a diffusion track in one row and
   a channel track in the next was left open, so such nets stay in the
   channel. The first routing of the clocks had 136 fF on ia against 62 fF on
   qa; with the shapers and selects at each mixer's top edge and the clock
   spines on the centre line, the branches agree within about 4 um.

The extracted PI does not run
   On its C-only extraction the PI's outputs sit at 0 to 1 % duty and the
   table is not monotonic, while the same extraction without its wiring
   capacitance gives steps of 11.6 to 18.7 ps at tt. The drawn nets carry 85
   to 111 fF on the shaped clocks, 68 to 83 fF on the summing nodes and 15 to
   29 fF on the converter's nets, against wire estimates of 5 to 20 fF. At tt
   the sign select (only its pfet conducts at the 1.36 V common mode) and the
   1 kohm summing loads lose swing into that load: the summing nodes swing
   21 mV instead of 93 mV, the limiting stages stop limiting, and the
   single-ended stages swing only 0.5 to 1.2 V. With slow, partial edges the
   duty depends much more on the trim, and each duty loop oscillates with a
   period of about 10 ns, which sticks the outputs high or low for
   nanoseconds. Keeping only the capacitance to vdd and vss had seemed to
   pass, but it drops 70 to 80 % of each net's load. With every coupling
   capacitor tied to ground at both ends the PI fails the same way, so the
   load, not the coupling, is the cause. A wider select pfet, a smaller
   shaping capacitor, a fourth limiting stage and larger loop capacitors, alone
   and together, did not make it hold at tt, and a double track pitch does not
   lower the load, which comes from crossings over the units. The notes that
   follow find the causes one at a time on the schematic with scaled wire
   estimates and on the extraction itself.

The extracted PI: the sign select in the clock path
   With the select's transmission gates between the shapers and the pair
   gates, the drawn load on the pair gates (80 to 120 fF) sat behind a few
   kohm. Putting the select ahead of the shapers, on the rail-to-rail clocks,
   let that load simply add to the shaping capacitor (steps of 11.5 to
   18.1 ps at tt with every wire estimate times 5 on the pair gates alone),
   but a sign change then kicked the flipped axis's shaped nets by 64 mV, the
   summing nodes by 12 mV and the duty loops out of lock for 10 ns: the steps
   at codes 16 and 17 read -36 and +61 ps (one run of codes 14 to 17 at tt,
   estimates times 5 on the clock inputs). The sign is now set on the drain
   side: each axis's units hand their current to a bus of that axis, and a
   crossing of four wide switches puts the bus onto the summing nodes straight
   or crossed. The shaped clocks are never switched, and an axis changes sign
   only where all its units dump their current, so the crossing carries none.

The extracted PI: the axis buses' pole
   A bus's only path to the summing nodes is its crossing switches, whose
   transconductance falls with the axis's current. With every estimate on the
   buses times 5 the last unit of each quadrant moved the phase by 0.3 ps and
   the first by 22 ps (codes 0 to 19 at tt, outside CI). A standing current of
   two units' worth on each bus keeps the switches fast: steps 7.2 to 20.9 ps
   in a run of the same codes.

The extracted PI: duty loops with a slow mirror pole
   With every converter net's estimate times 5, the duty loops with a 24 uA
   tail, 0.5 kohm degeneration and 4 um by 1 um mirror devices rang from code
   to code (duties from 43 to 55 %, steps from 1 to 31 ps at tt). The mirror's
   pole near 140 MHz sat close to the loop's crossover. The loop now has a
   12 uA tail, 4 kohm degeneration, 1 um by 0.5 um mirror devices, larger
   integrating capacitors and averaging resistors of half the length. It no
   longer rings from code to code; from rest it overshoots once and settles
   in about 40 ns at tt on the extraction, with a slow tail at ss (one run
   from rest at each), so the pi_alone bench reads the last ten cycles of
   80 ns instead of 30.

The extracted PI: the converter's output node
   The single-ended stage gave its output node as much current as one side of
   its pair, and the node carries the buffer's gates and its wire (10 to
   30 fF drawn), so its edges took most of a half period. The mirrors now
   give twice the side's current.

The extracted PI: code wires kick the shaped clocks
   On the extraction of the PI with all of the above, a code change still
   made the outputs lose an edge and threw the duty loops off for about 15 ns
   (duty of clk_d 5.5 % two nanoseconds after code 1, at tt). The code wires
   cross the shaped clock nets, and not alike on both nets of a pair: dt0
   couples 6.1 fF into one and 1.3 fF into the other. Over the shaper's node
   (2.7 kohm, about 0.33 pF with its wire) that kicks the net by about 30 mV,
   while the shaped clock swung only about 50 mV. The shaper now passes three
   tenths of the swing instead of a sixth, from a quarter of the resistance
   (about 0.66 kohm seen from the node) and four times the capacitance
   (20 um MIM squares), with about the same time constant, and the input
   stage's second inverters are four times as wide to drive it. At half that
   change (half the resistance, twice the capacitance) the extraction at tt
   kept every edge through a code change and its table had steps of -13.2 to
   33.4 ps, and at the full change it was monotonic at tt with steps of 3.72
   to 26.30 ps, but at ss still not (-11.8 to 47.1 ps; one run a corner
   outside CI). The kick is now about a tenth of the swing; what is left
   moves the duty by a few % for a few ns after a code change, most at ss.

The second PI: pair headroom behind two switches
   With the drain-side sign each pair's drain sits below its unit's switch
   and the axis's crossing, and the shaped clocks swing twice as far. At
   ss 125 C 1.71 V the largest unit's pair then fell 31 mV short of
   saturation at its least instant (tail 68 mV to spare; least of vds - vdsat
   over four cycles at code 0 in the PI bench, one run). Pairs of 1 um, unit
   switches of 2 um and crossing switches of 16 um give 75 mV on the pair and
   151 mV on the tail there, and 140 and 208 mV at ss -40 C 1.71 V.

The second PI: the one-sided trim bottomed out
   With the 1 um pairs the summing nodes swing further and the converter's
   own duty of clk_d and clk_e rose past 50 %. The trim can only lengthen the
   high time, so those two loops sat at their limit and the extracted PI
   alone gave 51.1 to 51.8 % at tt, ss and ff (one signoff run of
   signoff/pi.toml). The inverters between the converter and the trim went
   from n 2 um and p 2 um to n 3 um and p 1.5 um, which starts every output
   below 50 %; the loops then hold 49.03 to 50.20 % (the row's worst is
   49.03 % at ff, close to its limit).

The second PI over mismatch
   make pi-mismatch (the second PI's bench on its schematic at tt over 20
   mismatch samples with fixed seeds, each code held 3 ns and read at 2 ns,
   one run outside CI, about 12 CPU-minutes a sample) gave a static duty of
   36.0 to 62.2 % at codes 0 and 16 before the walk (sigma 4.1 %; the
   output farthest from 50 % in each sample), a monotonic table in 1 sample
   of 20, and steps of -28.5 to 0.1 ps at their smallest and 26.5 to
   49.6 ps at their largest. Without mismatch the same schematic holds
   49.5 % at tt. The converter's single-ended stages and the duty loops'
   differential pairs are small (4 um by 0.15 um and 2 um by 0.5 um), and
   the trim can only lengthen the high time, over a range that the duty
   loops already used up once without mismatch (the one-sided trim above),
   so the likely cause is offsets there that the loops cannot take back; it
   was not traced further. The converter and the trim need a design for
   mismatch (larger devices where the offset enters, a trim that works both
   ways) before the table over mismatch can be judged.

The extracted PI bench read the phase while it settled
   The PI bench held each code for 3 ns and read its phase 2 ns after the
   change. A run of the same deck on the extraction at ss with codes 12 to
   23 held for 8 ns each, clk_d's phase read in every nanosecond (one run
   outside CI, on the extraction of the quiet-net trial below), shows the
   outputs still moving: up to 18 ps off in the first nanosecond after a
   change, and drifts of 10 to 15 ps over the next five (codes 13 and 18),
   as the duty loops take up the change in duty that each code brings. The
   phases read in the seventh nanosecond rise by 7.7 to 22.5 ps a code over
   that stretch, where those read at 2 ns gave 5.6 to 26.6 ps, and the table
   read at 2 ns was not monotonic. The loop holds a code for at least one
   word clock (8 ns), so the bench now holds each code for 8 ns and reads it
   in the seventh nanosecond, and prints the phase 1 ns after each change as
   well. On the committed layout's extraction (make pi-extracted, one run a
   corner outside CI, 10 392 CPU-s for the three) the tables are then
   monotonic at every corner, with steps of 6.00 to 22.70 ps at tt, 4.60 to
   23.40 ps at ss and 5.90 to 20.00 ps at ff, the smallest at the step into
   a new quadrant, and a phase is up to 17.2, 35.6 and 13.3 ps off its
   settled value 1 ns after a change. At about 58 CPU-minutes a corner the
   run stays out of CI.

The extracted PI: code spines beside the shaped clocks
   The layout script places every met3 spine at its pins' centroid, so the
   spines of the unit codes and of the four shaped clocks all stand over the
   middle of the unit array, one pitch apart, over about 100 um. On the
   extraction dt0 puts 10.5 fF into ip and 0.4 fF into in, and dt11 13.3 fF
   into in. A trial made the shaped clocks quiet nets of the mixer: their
   spines placed first, other spines three pitches (2.1 um) off, and an
   empty channel lane on either side of a lane holding a quiet net. The
   largest difference between the two nets of a pair fell to 3.7 fF (dt14
   into ip), for 4 400 um2 more (two empty lanes: 2.6 fF for 2 300 um2
   more). Read 2 ns after each change, its extracted table was not
   monotonic at any corner (steps of -8.0 to 39.7 ps at tt, -8.9 to 39.2 at
   ss, -2.7 to 35.4 at ff; one run a corner outside CI, 1 950, 1 820 and
   2 020 CPU-s), in a pattern that repeats in every quadrant and on all four
   outputs. Held for a word clock and read at the seventh nanosecond (the
   note above), it is monotonic at ss with steps of 5.50 to 28.70 ps (one run
   outside CI, 3 368 CPU-s), against 4.60 to 23.40 ps for the committed
   layout in the same bench. The code coupling is not what bounds the
   settled steps, so the trial was not kept.

The extracted PI: the converter's halves drawn apart
   In the same trial the shelf packer, which fills shelves part by part, put
   the converter's two single-ended stages (xdse and xdseb) on three
   shelves, one half far from the other. Their nodes differed by up to 9 fF
   of wiring and every output's duty rose to 51.6 to 51.8 % at the three
   corners (one run of signoff/pi.toml), past the reach of the one-sided
   trim. Packing a subcircuit's parts onto one shelf together with its
   twin's (xdse with xdseb, xloop with xloopb) brought the halves within
   2 fF and the static duty to 49.8 to 50.7 % (the runs above). The
   committed layout packs the halves alike (within 2 fF) without it.

The extracted PI: unit tails as single gates
   The extracted PI's bench takes 23 to 26 CPU-minutes a corner, because the
   extraction simulates every finger: the unit tails' eight 0.5 um fingers
   make 1 024 of its 1 572 n devices. Tails drawn as one gate each (3.6 to
   5.85 um, sized on the kit's model for 7 to 11 eighths, since its current
   per micron grows with width) cut the devices to 856, but the bench only
   to about 22 CPU-minutes, since an ngspice run spends much of its time
   outside the devices (about 46 CPU-seconds of set-up and control section
   in a 6 ns probe of 74). The wide tails also need a wide bias diode: the
   kit's 0.5 um devices carry 10 % less per micron than 4 um ones at tt, 22 %
   less at ss and 20 % more at ff, and with one wide diode for everything
   the converters, trimmed on the narrow one, held only 46.25 % duty at ss
   (one run of signoff/pi.toml). A separate units' bias (a narrow copy of
   the diode's current, a p mirror and a wide diode) kept the converters as
   they were, but the extraction with it and the quiet nets above was not
   monotonic at any corner, with its largest errors at the quadrant
   boundaries (-14 and +34 ps either side of code 16 at tt; one run a
   corner outside CI). The tails stay as fingers.

A separate input-stage cell was written twice
   With pi_input in a file of its own and listed as a cell, so that the clock
   path deck could load the receiver with sixteen input stages and no mixers,
   the sign-off command put pi_input into the PI's netlist as the PI's child
   and again as a cell of its own, and ngspice stopped at an unknown
   subcircuit (pi_shaper) of the PI. pi_input stays inside the PI's file, and
   the clock path deck keeps the real PI as its load, solved with KLU. With
   the second PI and the receiver with larger keepers, the deck gave the same
   duty, skew and start-up at tt, ss and ff either way (one run each).

Phase interpolator, third version
---------------------------------

The runs below were made outside CI on 2026-12-21 on a design deck that feeds
the PI from two real clock receivers from rest (pad through 50 ohm, pad_esd,
rx_term at code 32, clk_rx, fifteen dummy inputs and 150 fF on each clock
net) and loads each output with a real slicer, the demux and divider clock
buffers and 30 fF, with a 10 ps maximum step. Each named run is one run at
one corner.

Reading the phase before the receivers settle
   The first walk read code 0 at 12 ns from rest and gave 30 to 45 % duty on
   every output, drifting from code to code, because the clock receivers' duty
   loops and the converter's coupling capacitors were still settling. Read at
   30 ns the same netlist gave 49.2 to 50.6 %.

The converter did not switch at ss -40 C
   With a limiter of 4 um pairs and 1 kohm summing loads, the converter's
   first inverter, biased at its own trip point, sat near weak inversion at ss
   -40 C 1.71 V and no output toggled in 30 ns. Limiter pairs of 8 um,
   1.25 kohm summing loads and a first inverter with a p to n ratio of 3
   switch there (duty 48.8 to 51.4 % in that run).

Steps fall across each quadrant
   With one RC pole of about 330 ps at the pair gates the steps ran from 17 to
   20 ps at the start of every quadrant down to 2.6 to 4 ps at its end (2.62
   to 21.35 ps over the walk at tt). The one-pole clock is not symmetric about
   its peak (its zero crossing is 210 ps after one peak and 290 ps before the
   next), so the interpolation from the leading to the lagging axis is
   lopsided. The pattern repeats in every quadrant while the decode reverses
   the unit order, so unit weights cannot take it out. The converter's delay
   also followed the mixer's amplitude by up to 20 ps. Two poles, a smaller
   second inverter in the converter and symmetric unit weights brought
   quadrant 0 to 8.6 to 19.7 ps at tt, 6.8 to 20.3 ps at ss and 9.2 to
   20.6 ps at ff. A slope of about 5 ps either way across each quadrant is
   what is left, so the 10 to 20 ps target is missed at the low end.

One limiting stage left the converter following the code
   With one limiting stage the limiter did not limit: its output amplitude
   followed the mixer's by 9 % either way across a quadrant, and the
   converter's delay followed it by up to 16 ps at tt. At ss -40 C the steps
   ran from 0.67 to 25.9 ps. A second identical stage gives 9.2 to 21.1 ps
   there and 8.5 to 20.2 ps at tt and ss 125 C in quadrant 0, for 0.36 mW a
   mixer.

Duty moves with the corner
   The output duty follows the rise and fall imbalance of the converter's
   inverter chain: 48.8 to 49.2 % at ff -40 C, 49.4 to 49.8 % at tt and 50.6
   to 51.0 % at ss 125 C. Larger drivers, a first inverter twice as wide and
   a plain 100 fF load in place of the slicer, demux and divider gave the same
   spread, so it is not the load. Output keepers of 0.6 times the driver moved
   the whole range down by 0.6 % without narrowing it. It is open.

Tail short of saturation at ss 125 C
   With 1 um lvt switches and 0.6 by 0.5 um pairs the tail sat 9.6 mV inside
   saturation at its worst instant at ss 125 C 1.71 V, while the pair kept
   48.6 mV. The switch's gate-source voltage with its body effect (0.83 V) and
   the pair's saturation voltage at the top of the swing (0.45 V) took most of
   the supply. Switches of 2.5 um, pairs of 1 um and tails of W/L 8 leave
   104.5 mV on the tail and 164.8 mV on the pair at ss 125 C, and 194.6 and
   200.2 mV at ss -40 C (worst instant over codes 0 to 17, the first 0.3 ns
   after each code change left out).

Pair drains dip at a code change
   The unit's t to tb inverter makes the steering break before make on one
   edge of t, so for about 0.1 ns after a code change one pair of the moving
   unit has both switches off and its drain falls 0.2 V into triode. It
   recovers well inside the 1 ns settling window, so it was left.

Duty at ss -40 C
   At the crossing ss -40 C 1.71 V the outputs settle at 42.8 to 45.1 % duty
   (codes 0 to 17 after 40 ns from rest), while tt, ss 125 C and ff -40 C hold
   49.20 to 51.54 %. The converter's inverters sit near weak inversion there
   and their rise and fall delays part. It is open.

The PI's input stage vanished from the cells' netlist
   The lane's fifteen dummy PI inputs took a pi_input that pi did not
   instantiate, so the netlist that the sign-off writes for a bench, which
   holds only what the listed cells use, left it out, and the clock path and
   the lane stopped at an unknown subcircuit. An extracted PI is flat and
   brings no input stage either. The dummies now take pi_dummy_input, the
   PI's pi_front with the two mixers' inverter gates on its outputs, written
   in rx_slice.sp, clkpath.sp and the PI bench, and
   tests/test_pi_dummy_input.py holds all three equal to pi_front. On the
   clock nets a copy and the real PI gave rising edges within 0.09 ps and duty
   within 0.02 % of each other at tt and ss 125 C.

A multiplier needs a flat subcircuit
   ``xdummy ... m=15`` stopped the netlist with "Mismatch: 0 formal but 1
   actual params" when the dummy wrapped another subcircuit, because ngspice
   applies m on a subcircuit instance only to the devices inside it. The
   dummy stays flat.

The PI starts slowly and settles slowly after a sign flip
   On the PI bench the third PI's phase at code 0 moved 12.9 ps at tt and
   140 ps at ss between 30 ns from rest and the end of the walk, so the start
   is now 80 ns. Its long holds still move after 2 ns, most after the steps
   down out of the codes where an axis sign flips (48, 32, 16 and 0): the
   worst distance between the edge 1 ns after a change and the settled edge
   was 5.63 ps at tt (into code 31) and 7.11 ps at ss (into 15), against
   2 ps. The logic's decode flips an axis sign on the step where its last unit
   leaves it when the code rises, but on the step where a unit joins it when
   the code falls, so a falling code puts the joining unit on a buffer that
   is still turning over. The PI's tails are long (L = 1 um) and wide, about
   6.6 pF of gate on the bias node that the 100 uA diode drives, about 6.6 ns,
   which is where the slow start and the slow tail of each code change point.
   The notes that follow trace both and give the changes that went in.

The runs of the next six notes, where a note names no other, were made
outside CI on 2026-12-21 on a design deck with the PI bench's front end and
loads: code 0 or 17 held from rest for 40 to 60 ns, a walk of single steps
held 3 ns each, then the steps down 17 to 16 to 15 to 14 held 6 ns each,
every rising edge of all four outputs read against i. Each named run is one
run at one corner.

The axis sign turned the buffer's ladder over
   With the sign set on the rail-to-rail clocks ahead of the buffer, a sign
   flip reverses the whole two-pole ladder, whose slow pole (the first
   resistor with both capacitors, about 0.4 ns) left the flipped axis 11.8 ps
   off its settled phase 1.5 ns after the flip at ss; on a step down out of a
   sign-flip code the joining unit carries that error to the output. The
   buffer was asked to round the clocks, so its pole cannot be made much
   shorter. Four pfets between the ladder and the unit gates did not help:
   the unit gates' charge shared through the switches turned the ladder's
   second node over, and the gate bus was still 22 ps off 1.25 ns after the
   flip at ss. The ladder now drives a linear stage (a 5 um by 0.3 um pair at
   150 uA on 1.2 kohm loads) and the sign is set by four pfets between that
   stage's drains and its loads, so the ladder never turns over and only the
   bus reverses, with the third pole of about 0.12 ns. On this PI the worst
   distance 1 ns after a change, over the codes 0 to 17 and the steps down to
   14, was 0.75 ps at tt, 1.12 ps at ss and 0.75 ps at ff.

The coupling's charge after a step
   A code step moves the limiter's output by one step within a cycle, and the
   converter's coupling capacitors keep the extra area: a charge of the step
   times the swing over the coupling's time constant, which moves the
   outputs' duty until it leaks away. Its effect 1 ns after the step goes as
   exp(-1/tau)/tau over the time constant tau in ns, so 0.6 ns and 2.5 ns
   gave the same 2 to 2.7 ps at ss on steps without a sign flip, and 0.3 ns
   broke the converter at ss -40 C 1.71 V (duty 25.8 to 36.6 %). The charge
   turns into time through the slope of the converter's input, and with two
   limiting stages that input took about 280 ps to cross at ss (1.77 mV/ps).
   Three limiting stages at 150 uA and a time constant of about 4 ns (37 kohm)
   hold it under 0.8 ps. From rest the outputs then reach 1 ps of their
   phase in about 40 ns, which the PI bench's 80 ns start covers.

A third limiting stage evens the steps
   With the converter's input steeper its delay follows the mixer's amplitude
   less: over codes 0 to 17 the steps ran 9.0 to 19.1 ps at tt with two
   stages and 12.6 to 17.3 ps with three, and 10.4 to 17.8 ps at ss and 13.7
   to 17.9 ps at ff, inside the 10 to 20 ps target. The PI's power rises by
   about 0.2 mW.

Slow bias start
   With unit tails of L = 1 um the bias node carried about 9 pF of gate, and at
   ss it still rose by 0.1 mV a ns 60 ns after the start, which moved every
   phase of the walk. Every tail and the bias diode are now L = 0.5 um at the
   same W/L (the unit weights in half the widths), a quarter of the gate load:
   the bias is within 0.01 mV of its level 30 ns after the start at ss. The
   smallest unit's tail is 2.95 um by 0.5 um, whose current mismatch (about
   3 % sigma) is a few tenths of a ps of its step. With these tails and the
   linear stage setting the gate bus's common mode, the largest unit's tail
   keeps 126 mV and its pairs 235 mV of vds over vdsat at ss 125 C 1.71 V,
   and 188 and 287 mV at ss -40 C 1.71 V (worst instant over codes 0 to 17
   with the first 0.3 ns after each change left out).

The walk's ramp leaves a charge
   The PI bench's walk moves the code every 2 ns, so each step's charge is
   still on the coupling when the next comes, and while the code keeps moving
   the outputs carry a duty offset that grows with the rate of steps and leaks
   away with the coupling's time constant once the code holds. On the PI
   bench (one run a corner outside CI, 2026-12-21) the walk's readings of
   clk_e and clk_eb lay up to 2.35, 4.81 and 2.35 ps either side of their
   settled phases at tt, ss and ff, and 8, 12 and 8 of the long holds still
   moved by over 0.5 ps after 2 ns. The settling pass, which steps down every
   3 ns and reads the edge 1 ns after a change against the one 2 ns after it,
   stayed within 0.54 ps at tt and ff and reached 2.50 ps at ss on the steps
   down out of the sign-flip codes. pi_settle reads both, so it stays in
   signoff/pending. A converter without a coupling capacitor, whose input
   needs a level that follows the limiter's common mode at every corner, is
   what is left to try.

A DC-coupled converter is too slow at ss
   The third attempt at pi_settle replaced the AC-coupled converter with one
   that keeps no charge: a five-transistor comparator on each side (1 um pair,
   mirror of 1 to 2 um, 50 to 75 uA tail), each used only on its fast falling
   edge, and a set-reset node that rises on one comparator's event and falls
   on the other's through identical chains, so that its duty does not depend
   on where the trip points sit at the corner. A pfet and an nfet reach that
   node through one stage more or less, which alone moved the duty by 2 %
   between ss and ff; splitting the reset between an nfet one stage and one
   three stages after the comparator took it to about 0.5 %. It replaced the
   third limiting stage, so the power stayed near 8.5 mW. On a converter deck
   (ideal differential clock, the limiting stages, the converter and the PI's
   output loads) a walk of 15 ps steps every 2 ns moved no edge by over
   0.15 ps, against 1.7 ps with the coupling. On the PI bench in a working
   copy (2026-12-21, outside CI, one run a corner) it printed settle_ps 1.49,
   14.75 and 0.94 ps at tt, ss and ff with no long hold moving, duty at single
   codes 50.22, 51.00 and 49.20 %, steps 12.82 to 16.92, 9.18 to 18.24 and
   13.09 to 18.24 ps, t_PI 1276, 1618 and 1138 ps and 8.50 mW at tt. The
   14.75 ps at ss is the step down from 48 to 47: the mixer needs about
   0.3 ns to move after a code change, and the edge read 1 ns after the change
   left the mixer's summing node 738 ps earlier at ss (design deck), against
   about 600 ps with the AC-coupled converter, so it still carried the old
   code. The comparators' 50 uA slews a rail-to-rail swing in about 170 ps,
   and the chain to the set-reset node adds four stages; smaller comparator
   devices, a 75 uA tail and no output keepers brought the converter's own
   delay at ss from 570 to 415 ps on the converter deck, short of the about
   300 ps that the 1 ns reading needs, and at more power than the PI's
   budget. The DC-coupled converter also passes the mixer's own duty, which
   moved by up to 2 % from code to code at ff on the design deck, where the
   coupling had centred each output on its own mean. It was not kept, and
   pi_settle stays in signoff/pending after three recorded attempts.

Duty read 1 ns after a change
   On a walk in steps of four codes the duty read 1 ns after each change
   swung by about +-0.6 % around the turn at tt, in a pattern that follows
   the output's phase; the buses' own duty was 50.11 %. Coupling the linear
   stage's input through 50 fF to the ladder's common mode brought the buses
   to 50.01 % but left the swing at tt, so what is read 1 ns after a change is
   the coupling's charge, which depends on where the step falls in the output
   cycle, and the coupling was not kept. On single steps it is smaller. The
   outputs' duty at the crossing also sat about 1 % low at tt. With the
   output drivers at n 3 um and p 7.9 um (from n 3.4 um and p 7.4 um) the PI
   bench gave 49.16, 50.91 and 49.36 % at tt, ss and ff, but the lane at ss
   stopped before its compare window because a cycle of clk_d reached
   51.01 %. At n 3.2 um and p 8.1 um the bench gives 48.96, 49.38 and 49.23 %
   (output farthest from 50 %; over ten cycles 49.33, 50.39 and 49.28 %),
   and the lane at tt stopped on a cycle of clk_d at 49.00 %. The lane's
   clock window holds every cycle of clk_d and clk_db within 49 to 51 %, and
   the corners part by about 1 %, so the drivers must move tt up against ss:
   a wider nfet lowers the duty at ss about one and a half times as much as
   at tt, a wider pfet raises both alike. At n 4 um and p 10.6 um the lanes
   at tt, ss and ff ran with clk_d and clk_db within 49.11 to 49.82, 49.13 to
   50.64 and 49.07 to 50.29 % (one lane run a corner outside CI), 0.07 % from
   the window at ff.

The clock path never settled at ss
   With the third PI the lane at ss stopped before its transient: the lane's
   clock path from rest never held 50 +-1 % at the PI's outputs, because clk_db
   sat at 51.06 % (clk_d 50.97, clk_e 50.98, clk_eb 51.10 % at data code 0 and
   edge code 16, make crossings on 2026-12-21), so the lane had no settle time
   to plan. The output drivers' nfets went from 3 to 3.4 um, which shortens the
   high time of every output, and the same points gave 50.11 to 50.27 % at ss,
   49.51 to 49.66 % at tt, 49.64 to 50.06 % at ff and 50.27 to 50.28 % at ff
   125 C (one run each outside CI). The duty at single codes of the PI's walk
   still spans about 1.1 % at a corner, so pi_duty is not met at tt.

Findings on a second candidate
   A second third-version candidate was built on the same deck outside the
   repository (one CML limiter, a 0.95 ns buffer pole, 708 devices). Three of
   its findings bear on the committed PI. Transmission-gate sign multiplexers
   conduct together for a moment while their select moves, which shorts the
   two clocks of an axis and left the other mixer's buffer outputs offset for
   a few ns after every quadrant boundary of either mixer; tristate inverters
   took it out. With one bias line for every tail, a sign flip rippled the
   other axis's and the limiter's currents in step with the clock, and phase
   and duty at the boundary codes were off by up to 14 ps for over 2 ns until
   each axis and the limiter had its own filtered line. Its steps down out of
   the sign-flip codes were 10.7 to 26.7 ps off 1 ns after the change at ss,
   14.8 ps at most with a 0.35 ns buffer pole, and a converter coupling of
   1 ns instead of 3 ns changed that by under 1 ps, so what is left is the
   flipped axis's own transient reaching the joining unit. No decode rule
   takes it out without a word clock of latency, because each sign change has
   only one code at which its axis is empty.

Measures keep seven digits
   On a stand-in PI with known phases the bench printed every phase on a
   0.1 ps grid, because ngspice 45 stores a meas result through a %e string
   of seven digits, and an absolute edge time near 400 ns keeps nothing under
   0.1 ps. Every figure of the PI bench is now a difference taken inside one
   measure, so the seven digits fall on a value under 1 ns.

A crossing just after td is misplaced
   The stand-in's table matched the analytic phases within 0.01 ps except at
   one code, 0.33 ps early, whose edge fell 3.25 ps after the window's start,
   inside the first time step after td, where ngspice interpolates as if that
   step began at td. Each edge is now found on its own first and then
   measured against its partner with both td set 25 ps before the edges.

The delay skipped an edge after a step down
   After a step down the phase moves earlier, so the first edge at the new
   phase can come less than 1 ns after the last one at the old phase, and
   t_PI skipped it (one change read 1995.5 ps on the stand-in where every
   other lay between 300 and 1300 ps). The delay now looks at the first and
   second rising edges after the change in turn.

Steps down were not covered
   The first schedule measured settling on steps up only, while a locked loop
   dithers a code up and down. The walk steps up and the settling pass steps
   down, so pi_settle covers all 128 single steps for the cost of one pass.

Bypass
   ``.options klu bypass=1`` ran the PI bench 14 % faster but moved code 0's
   phase by 4.4 ps during the start, so the bench uses KLU alone. Without KLU
   it runs 52 % slower.

The PI bench costs 18 CPU-minutes a corner
   The bench's own circuit (two receivers with pads and terminations, the
   dummies and the next-stage copies) runs at 0.25 CPU-s a simulated ns, and
   the third PI adds about 2.2 (707 devices, 256 of them steering switches).
   About 125 time points are taken a nanosecond, so the cost is the device
   count, not the step. The 436 ns deck took 1074 CPU-s at tt, against the 3
   CPU-minutes planned for the schematic and 6 for the extraction, and the
   blocks and lane benches each run it again. The PI's device count is the
   lever, for the drawn PI as well.
   The third PI as now built (725 devices) took 9.3, 8.7 and 6.3 CPU-minutes
   a corner on the PI bench in the CI run of 3d05f94 (sampled from /proc
   every 2 s).

A first drawing of the third PI
   The second PI's layout script, pointed at blocks/pi.sp in a working copy
   (2026-12-21, not kept), drew the third PI at 23 509 um2. The kit's
   KLayout deck and Magic found 112 licon.2 errors: the tails of unit 0 are
   two fingers of 3.135 um, and the contact row snapped each contact's
   centre on its own, so neighbours alternated between 0.165 and 0.175 um
   apart; snapping the first centre and stepping from it cleared them, and
   LVS then matched against blocks/pi.sp without its wire estimates. On the
   C-only extraction the PI alone from rest did not toggle at tt: the input
   stage's outputs ia and iab ran side by side across the block, 42 fF on ia
   with 22.5 fF between the two, and its 0.5 um inverters, sized for the
   receiver's load, slewed 0.2 to 1.23 V. With each mixer's four clock
   inverters in a row of their own at the mixer's inner end, ia carried
   13 fF and 1.6 fF to iab, and the outputs ran at 47.2 to 52.6 % duty at tt,
   against 49.59 % on the schematic in the same deck: the converter's n-side
   nets carried 4 to 7 fF more than their p twins (zn 13.4 fF, zp 6.0 fF).
   The limiters and the converter drawn as mirrored halves, a row each of
   capacitors, resistors and transistors, brought their twins within 2 fF
   and the duty to 48.58 to 49.44 % at 44 150 um2 (the 38 um coupling
   resistors side by side), and to 46.6 to 51.1 % at 32 910 um2 once the
   resistors had their own row, where the input stage's outputs differed by
   7 fF (ia 12.0, iab 19.3 fF) through the router's track choices. With the
   input stage's true-clock inverters left of the centre line and its
   complement inverters mirrored to the right, qa and qab came within
   0.2 fF but ia and iab still differed by 6 fF, and all four outputs sat
   1.3 to 2.2 % low (47.8 to 48.7 % at tt): the output drivers' n and p
   widths were set for the lane's clock window on the schematic's wire
   estimates, and the drawn output and driver nets load them differently.
   The extracted duty at every corner needs the four clock inputs routed as
   equals from the input stage to both mixers, which the channel router does
   not promise, and drivers set on the extraction, which moves the lane's
   benches to the extraction with them; the second PI's drawing stays in
   signoff/pi.toml until the third one meets its duty row there.

The runs of the next notes were made outside CI on 2026-12-22, on two design
decks and on the PI bench. The PI design deck is the PI fed by ideal
quadrature clocks of 60 ps edges at fixed codes and read over 40 to 60 ns from
rest. The converter deck drives the last two limiting stages from an ideal
differential 1 GHz sine and loads the converter with the PI's next stages. The
PI bench is the bench of signoff/moirl.toml as it is now, one run a corner.
sf and fs are at 25 C and 1.80 V.

The converter's duty followed the process skew
   The converter of 3d05f94 ran at 49.54 % duty at tt, 48.47 % at sf and
   50.66 % at fs, and at 44.95 % at ss -40 C 1.71 V (PI design deck, code
   0). Each output's rising edge came from one polarity of a chain and its
   falling edge from the other, so the chain's rise and fall imbalance went
   straight into the duty, and the first inverter, whose input is the slow
   coupled swing, carried most of it. Both edges of an output are now timed
   by rising crossings at the two coupled inputs, through two identical
   chains, and a set-reset gate joins them.

A set-reset gate one stage after the first inverter
   Joining the chains at the second stage left that stage, driven by the
   first inverter's slow edge (90 ps at tt), in one path and not the other,
   and the duty still moved by 0.9 % either way at sf and fs. A set and a
   reset can never pass the same number of stages, so the stage that one of
   them passes alone must be a fast one: the gate now joins the third and
   fourth stages.

An odd output driver after the set-reset gate
   With one inverter between the gate and the output, the output's rising
   and falling edges passed that inverter in opposite directions, and the
   duty moved by 0.75 % at sf and fs. With the gate itself as the output
   driver the sf and fs runs came within 0.1 % of tt, but the stage that
   only the reset passes scaled with the corner's speed and moved the duty
   by 1.4 % at ss and 1.5 % at ff (converter deck). The gate now drives a
   small node and two inverters drive the output.

The duty's spread is tied to its centre
   Every set of widths that centred tt at 50 % left about 1 % between ss
   and ff on the converter deck (a search of 140 runs of seven corners),
   because a gate whose reset takes one stage more is centred only by a
   delay that scales with the corner, and the set gate's second pfet, which
   the opposite chain turns on, adds a part that does not scale. Taking
   that pfet out brought the skew back to 0.6 % either way. In the slow
   corner the converter is both slower and hotter, which move the duty the
   same way here, while in the old converter they had cancelled by chance.
   The committed widths give 50.26 % at tt, 50.66 % at ss and 49.26 % at ff
   on the PI bench.

A third limiting stage put the PI's delay past the 1 ns reading at ss
   The set-reset converter has two stages more than the old one. With three
   limiting stages the PI's own delay at ss rose from 694 to 820 ps (PI
   bench), the steps down across the sign-flip codes read 11.2 ps off 1 ns
   after the change, the duty spread from 49.04 % at ff to 50.84 % at ss,
   and the power at tt rose from 8.50 to 9.15 mW. With two limiting stages
   the delay at ss is 779 ps, settle_ps 2.39 ps, the duty 49.26 to 50.66 %
   and the power 8.56 mW. The steps then fall more across each quadrant, as
   they did before the third stage went in: from 18.5 ps to 7.5 ps at ss
   (10.8 ps with three), which leaves pi_step_min 1.5 ps at ss on the
   schematic.

Faster set-reset converters were not found
   The gate as the output driver with a strong pfet was 25 to 50 ps slower
   than the old chain on the converter deck, because the third stage then
   also drives the reset stack, and balancing the duty took the pfet back
   down. A gate at the second stage was 53 ps slower at ss and moved 0.85 %
   with the skew. Cutting the reset stack with the second stage's output
   loaded that stage so that it took 154 ps. None reached the old chain's
   speed, so the committed converter is about 60 ps slower at tt and 85 ps
   at ss than the one it replaces.

The walk read the PI while it moved
   The walk of 2 ns a code read every code 1 ns after its change, while the
   converter's coupling still carried the charge of the steps before, so the
   same step read 9.70 ps in the walk and 7.87 ps in the settling pass at ss
   (CI run of 79c6590). Every code is now held 6 ns and its phase read on
   the first rising edge at or after 5 ns. On the PI bench with the
   converter of 3d05f94 this alone brought settle_ps to 0.75 ps at tt and
   1.88 ps at ss: on held codes a single step settles within 1 ns, and only
   a walk that keeps moving builds up the charge.

Two segments from rest
   The held walk is 386 ns long, so it runs as two segments of 32 codes
   side by side, each from rest in its own run folder. Each segment pays the
   start again: at ss a code read from rest comes within 0.3 ps of its final
   phase after 45 ns and within 0.05 ps after 55 ns, so the start is 56 ns.
   The code where one segment ends and the next begins is read twice, after
   the walk and after rest, and the two readings must agree within 1 ps. The
   PI bench adds to each segment the settling pass across two sign-flip
   codes. A first version cut the walk into four segments and ran every
   block simulation of the blocks and lane benches five at a time; in a CI
   run the sign-off's eight benches then held 35 ngspice runs of about
   0.65 GB each, the machine's 24 GB ran out and the kernel killed runs. Two
   segments, and two block simulations at a time, keep it to about 20.

Reading at 4 ns was not settled at ss
   With two limiting stages the converter's input is slower, so a step's
   charge on the coupling turns into more time: at ss three of the twelve
   long holds moved by up to 0.54 ps between 4 ns and their twelfth
   nanosecond. The phase is now read at or after 5 ns and the duty on the
   cycle that starts at or after 4 ns, whose falling edge still comes before
   the next change.

A hold of exactly 6 ns biased t_PI
   With every change at the same point against the outputs' edges, which
   come 250 ps apart, the PI's own delay, found between two of those edges,
   kept up to 17 ps of where they happened to fall (stand-in PI of
   tests/test_pi_bench.py). A hold of 6 ns and 7.8 ps moves each change
   23.4 ps along that grid, and with the second segment started 3.9 ps later
   the 64 changes cover it every 3.9 ps; the stand-in's delay then comes
   within 10 ps.

The code register
   A sky130_fd_sc_hd__dfxtp_1 driving 400 um of code wire and a pin took
   601 ps at tt and 773 ps at ss from its clock edge to the pin, mostly its
   slow rising edge. The logic's flow sizes a register that drives a port
   with this load, so the bench takes the library's strongest flop,
   sky130_fd_sc_hd__dfxtp_4 (279 ps at ff).

A 20 ps time step is no cheaper
   One segment at ff with a maximum step of 20 ps in place of 10 ps took the
   same CPU time (about 290 s), because the edges set the step, and moved
   the phases by 3 ps rms. The bench keeps 10 ps.

The PI and the lane at sf and fs
   With the converter of 3d05f94 the lane's clock path settled its PI
   outputs at 48.3 to 48.6 % duty at sf, so the lane found no settled clock
   and did not run, and at 50.9 % at fs. With the set-reset converter
   (``make skew``, one run a bench and corner outside CI on 2026-12-22) the
   PI bench's duty farthest from 50 % over the held codes is 49.47 to
   49.51 % on the four outputs at sf and 50.34 to 50.38 % at fs (49.73 and
   50.29 % over ten cycles), its steps run from
   10.24 to 18.86 ps and from 10.15 to 19.12 ps, and settle_ps is 0.92 and
   1.29 ps.
   The lane carries 127 of 127 bits at both, at the logic's codes 5 and 3,
   with clk_d and clk_db within 49.58 to 50.24 % and 49.99 to 50.57 % over
   its compare window, an eye of 574 and 575 mV and 0.954 and 0.968 UI, and
   its vote zero at +0.33 and +0.13 steps from the logic's code.

The mismatch samples do not settle in 5 ns
   Two mismatch samples at tt (``make pi-mismatch`` cut to two samples,
   2026-12-22, outside CI) on the committed schematic printed no table
   figure: their long holds still moved by up to 0.96 and 1.83 ps between
   5 ns and the twelfth nanosecond, and a code read after rest and after the
   walk differed by 1.38 and 2.77 ps. Their duty over ten cycles ran from
   45.7 to 55.9 %. The converter's first inverters and their replica are
   minimum devices, so mismatch takes each coupled input off its inverter's
   trip point, onto a slower part of its edge, where the coupling's charge
   turns into more time. They are to be sized for matching when the block
   is drawn.

The PI does not settle at ss -40 C within its bench
   At ss -40 C 1.71 V the PI bench (``make crossings``, one run outside CI
   on 2026-12-23) found 6 of its 10 long holds still moving by up to 1.88 ps
   between 5 ns and their last nanosecond, and 48.86 % duty over ten cycles,
   so it prints no table. The lane's clock path from rest there still had
   clk_d at 48.2 % at 44 ns, so neither the blocks bench nor the lane can run
   at that crossing. The converter's trip reference is the slow node: the
   shorted replica inverter sits near weak inversion there and recovers from
   the power-up kick of the coupled inputs over about 60 ns. On the PI alone,
   fed by inverters from ideal sources, the duty reached 49.02 % at 50 ns and
   49.47 % at 75 ns, and with the trip reference held by a source it reached
   49.31 % at 40 ns. At ff -40 C 1.89 V with high resistors and capacitors
   one long hold moved by 0.507 ps against the bench's 0.5 ps, so that run
   prints no table either (49.32 % duty). A stronger replica, sized for
   matching as the mismatch samples also ask, is the next step; both stand
   in signoff/pending.

Lane
----

clk_db settles last
   In the first lane clk_d held 50 +-1 % from 12.6 ns at tt, but clk_db
   drifted to 51.4 % and stayed inside only from 41.1 ns, and at ss neither
   did. The lane's planned settle time became 42 ns, and the PI's duty loops
   brought ss inside.

A cycle cut by a code step
   The first code step cut the last window cycle of clk_db to 52.9 %, and the
   settle rule failed at every corner. Only cycles that end inside the window
   are judged.

The reader's tail
   The last capture's newest slots wait for a capture that the run does not
   hold, so every run showed a gap at its end. The reader stops at the last
   slot covered without a hole.

Swapped edge clocks passed the vote sign by chance
   With the edge code stepped inside the compare window each step held about
   22 bits, and a lane whose edge samples fall at random could show the right
   sign at both ends. The sign now needs three votes in four at each end.

An edge-code step moved the data clock
   With the edge code stepped inside the compare window, the lane at tt failed
   its settle rule at 93 ns: the step from edge code 15 to 17 crosses a
   quadrant, the edge mixer's axis sign switches, and clk_db's next cycle had
   48.66 % duty (clk_d 50.98 %), back inside 50 +-1 % within two cycles. The
   first PI's input load depends on the code, so the edge mixer's switch
   reaches the data mixer through the shared clock inputs; the PI's second
   version has a code-independent input load. The lane now compares its 127
   bits at the logic's codes with both codes held and steps the edge code
   after the window, as the plan has it, at 16 bits a step. Its planned settle
   time is the clock path's own start from rest at the corner plus eight
   cycles, in place of a fixed 42 ns.

Pulses alone misplace long runs
   Superposing single pulses overshot the pad's high level by up to 91 mV at
   tt inside runs of 1s, because the driver's falling edge is 11 ps late and
   shaped differently from its rising edge. A pair-overlap response, taken off
   once for each pair of 1s, brings the rebuilt PRBS run within 14 mV, and the
   worst eye is found by dynamic programming over the bit sequence.

The lane ran at 13 s a bit
   The first transistor lane stepped at the 2 ps print step and factored its
   11,000-equation matrix with the default sparse solver. KLU cut the factor
   and solve time from 93 s to 4 s on a 6 ns probe, and a 25 ps maximum step
   (the solver's error control still cuts it at the edges) halved the time
   points. The run was then about 4 s a bit (11 minutes for the 156-bit run at
   tt in CI, with the other benches sharing the machine). With the duty loops
   in the PI and the clock path started from rest, the transient of the CI run
   of ffcb118 took 867 CPU-seconds at tt (143 ns), 824 at ss (156 ns) and 995
   at ff (135 ns), about 3 s a bit.

Sign-off run
------------

The termination fault took seven minutes
   The planted fault in the termination was caught by training_time, so the
   faults check ran the blocks bench, with every block simulation, at three
   corners, for about seven of the run's minutes. A plain DC deck now reads
   each half of rx_term alone at code 63 (rows term_reach_dn and
   term_reach_up, at most 100 ohm, so that the calibration can reach its
   reference), and the fault is caught there at ss in seconds.

Simulations killed for memory
   The first whole sign-off run with the model at every corner ended with
   ngspice killed by the kernel for lack of memory: six clock-path simulations
   of 1.6 GB each were running at once, with the PI tables and pulse runs
   beside them, on a machine of 23 GB. The kit's continuous models give every
   transistor instance its own copy of the model bins, about 1.5 MB a device
   (one demux4 alone holds 163 MB). The blocks and lane benches then shared
   one set of block simulations a corner, made by the first of them under a
   lock. Benches now share nothing, so each makes its own, two at a time
   (the PI table on one worker takes longer than all the others one after
   another on the second), and the lane keeps only its probes instead of every
   node (it grew past 2 GB within 30 s before).

Sign-off past 30 minutes
   With the lane's code steps after its compare window, the whole CI run took
   34 minutes: 24 for the benches at the corners, where the lane at ff (16
   minutes of transient) waits for the block simulations (7 minutes, the
   clock path the longest), and 10 for the planted faults, where the
   termination fault runs the blocks bench at two corners and then the third.
   Cutting the clock path's slice (above), stepping it at 10 ps and running
   pytest at the lowest priority beside the sign-off run brought the CI run of
   ffcb118 to 29.9 minutes on 8 cores (23.3 for the benches, 5.9 for the
   faults) and 177 CPU-minutes.

The logic bench timed out beside the extracted PI
   In the CI run of 980762d the pi_alone bench of signoff/pi.toml, now
   80 ns on the extracted PI at three corners (about 29 CPU-minutes), ran
   beside the lane and the block simulations, and the logic bench, which
   needs 3.4 CPU-minutes, had not finished after its 5 minutes. Its rows had
   no value and the planted logic fault could catch nothing, so the run
   failed; it took 31.8 minutes on 8 cores and about 186 CPU-minutes
   (sampled from /proc). The logic bench now has 10 minutes. This has not
   been run in CI yet.

pytest starved at the lowest priority
   The CI run on record for 980762d failed in pytest as well: the channel
   deck, 15 seconds alone, had not finished in its 10 minutes, because
   pytest ran at nice 19 beside eight busy sign-off simulations and got about
   1.5 % of a core. pytest now runs at the same priority as the sign-off run.


Sign-off past an hour with the third PI
   The CI run of 1b9c642 took 63.2 minutes on 8 cores and 319 CPU-minutes.
   The third PI's table runs at about 2.2 CPU-s a simulated nanosecond, and
   the PI bench, each blocks run and each lane run walk it once at every
   corner (14 to 15 CPU-minutes each), as does the model-row fault, which
   reruns the blocks bench at the three corners (50 CPU-minutes). The PI's
   device count, not the time step, sets the cost; a PI with fewer devices
   is the way back to 30 minutes.
