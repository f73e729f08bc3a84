* StrongARM slicer with set-reset output latch

.subckt slicer inp inn clk out outb vdd vss

* clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; fast integration at ss

* input pair
xinp midp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for overdrive at ss -40 C 1.71 V, area for offset
xinn midn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for overdrive at ss -40 C 1.71 V, area for offset

* cross-coupled latch
xlnp outp_sa outn_sa midp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration gm
xlnn outn_sa outp_sa midn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration gm
xlpp outp_sa outn_sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, it only restores the losing side
xlpn outn_sa outp_sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, it only restores the losing side

* reset to vdd while clk is low
* At 0.6 um the reset left the two latch nodes about 200 mV apart at ss -40 C
* 1.71 V, and the slicer repeated its last decision against a 20 mV input.
xrop outp_sa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; resets the latch fully in 460 ps at ss -40 C
xron outn_sa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; resets the latch fully in 460 ps at ss -40 C
xrmp midp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clears the pair drains in 460 ps at ss -40 C
xrmn midn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clears the pair drains in 460 ps at ss -40 C

* set and reset drive
xsetp setp outp_sa vdd vss slicer_inverter wn=0.5 wp=1 ; light load on the latch node
xsetn setn outn_sa vdd vss slicer_inverter wn=0.5 wp=1 ; light load on the latch node

* output latch
* Each output is pulled up straight from its StrongARM node and pulled down
* through one inverter, so both land close together. The keeper only holds
* them through reset.
xpuo out outp_sa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; overpowers the keeper
xpdo out setn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the keeper
xpub outb outn_sa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; overpowers the keeper
xpdb outb setp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the keeper

* keeper
xkpo out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, long channel
xkno out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, long channel
xkpb outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, long channel
xknb outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, long channel

.ends slicer

.subckt slicer_inverter y a vdd vss wn=0.5 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends slicer_inverter
