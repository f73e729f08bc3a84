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
