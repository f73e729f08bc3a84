# Package channel

The channel is our own model of a 12 mm fine-line trace on an organic package, about 2 um by 2 um of
copper. It is an RLGC ladder of 12 one-millimetre sections, with three parallel R-L branches in series
with each section for the skin effect and three series R-C branches across each shunt for the
dielectric loss. A bump and a package via sit at each end as a series inductance with a shunt capacitance.
The netlist in channel.sp is written by make_channel.py from the per-length parameters in its Trace
class, so edit those and run `python -m channel.make_channel`. A test fails when channel.sp is stale.

| subcircuit | ports | use |
|---|---|---|
| channel1 | near far | one uncoupled line, for each forwarded clock wire |
| channel3 | near1 near2 near3 far1 far2 far3 | three coupled lines, the data wire is line 2 |

The trace is narrow, so most of the loss is DC resistance (50 ohm over the 12 mm). The loss at 1 GHz is
only about 0.5 dB above the DC loss, which means the pulse response has very little ISI and the eye is
closed mainly by crosstalk. Because of the same resistance, the line is close to 50 ohm only above a few
GHz (|Zc| is 75 ohm at 1 GHz and 53 ohm at 5 GHz). We assume an inner layer with a near-homogeneous
dielectric, so inductive and capacitive coupling are equal (k = 0.36 to each neighbour) and the far-end
crosstalk comes from the resistive loss rather than from a mode velocity difference. The outer lines of
channel3 keep one mutual capacitance to ground on their open side, for the quiet wire beyond them.

## Results

Measured by `python -m benches.channel` at tt (25 C, 1.80 V), with pad_esd at both ends of each line and
50 ohm ports biased at 0.9 V. S-parameters are taken as twice the port voltage over the source voltage.

| figure | value | target |
|---|---|---|
| S21 at 1 GHz | -4.00 dB | -4.0 +-0.2 dB |
| S21 at DC (1 kHz) | -3.53 dB | |
| S21 at 10 GHz | -9.3 dB | |
| FEXT from line 1 and from line 3 at 1 GHz | -26.0 dB | -26 +-1 dB |
| NEXT from line 1 at 1 GHz | -19.4 dB | |
| delay, launch to half height at the far pad | 88.6 ps | about 12 mm of organic substrate |
| pulse peak, 500 ps bit of 0.9 V through 50 ohm | 299 mV | |
| transient pulse against FFT of S21, largest difference | 0.09 % of peak | 3 % |
| pad_esd capacitance at 0.9 V | 199.9 fF | 200 fF +-10 % |

The pulse comparison uses one deck. An AC sweep on a uniform 100 MHz grid to 60 GHz gives H(f), which is
multiplied by the analytic spectrum of the trapezoid pulse and summed back into time. The transient runs
the same circuit for 10 ns. The two differ only through the pad diodes' capacitance change over the pad
swing, the time step and the truncation at 60 GHz, each well under 1 % of the peak, so the 3 % tolerance
catches a wrong delay, a lost factor or a wrong DC gain. Doubling the section count to 24 moves S21 at
10 GHz by 0.14 dB and the delay by 0.3 ps, and the 1 GHz figures by less than 0.01 dB.

The plot is doc/plots/channel_loss.png. The channel was run at tt only. Only pad_esd depends on the
corner, and its capacitance at 0.9 V is 222.8 fF at ss_125C_1v71 and 176.9 fF at ff_n40C_1v89.
