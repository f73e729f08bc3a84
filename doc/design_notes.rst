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
   The next notes are from a rework of the receiver, which is not the one in
   the lane now (see the last note of this section).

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
   The receiver described above met its duty, skew and start-up budgets at
   all three corners on its own bench, but in the lane at ss the PI's data
   mixer at code 0 never toggled clk_d. clk_d sat at the rail for the whole
   20 ns timing run, while the edge mixer at code 16 ran and both receivers'
   outputs switched rail to rail. tt and ff were clean. The cause is not
   found yet. The suspect is the PI's AC-coupled CML-to-CMOS converter, whose
   weak latch can hold a static input state when the clocks start from rest.
   The lane went back to the first receiver, which had carried 127 of 127 bits
   at every corner, and the reworked one waits for that fix. The stall is on
   the pending list.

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

PWL alter with a shell variable
   In ngspice 45, `alter @v$pin[pwl] = vec` is ignored without a message when
   it holds a shell variable. `alter v$pin pwl = vec` works.

Lane
----

The lane ran at 13 s a bit
   The first transistor lane stepped at the 2 ps print step and factored its
   11,000-equation matrix with the default sparse solver. KLU cut the factor
   and solve time from 93 s to 4 s on a 6 ns probe, and a 25 ps maximum step
   (the solver's error control still cuts it at the edges) halved the time
   points. The run is now about 4 s a bit (11 minutes for the 156-bit run at
   tt in CI, with the other benches sharing the machine).
