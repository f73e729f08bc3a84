* Source-series-terminated data driver with ten enable legs

.subckt tx_sst in pad en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 vdd vss

* predriver, FO4 then about FO8 into the ten leg gates
xpre1 in inb vdd vss tx_sst_inv wn=2 wp=4
xpre2 inb d vdd vss tx_sst_inv wn=8 wp=16

* output legs, 400 ohm each at tt
xleg0 d pad en0 vdd vss tx_sst_leg
xleg1 d pad en1 vdd vss tx_sst_leg
xleg2 d pad en2 vdd vss tx_sst_leg
xleg3 d pad en3 vdd vss tx_sst_leg
xleg4 d pad en4 vdd vss tx_sst_leg
xleg5 d pad en5 vdd vss tx_sst_leg
xleg6 d pad en6 vdd vss tx_sst_leg
xleg7 d pad en7 vdd vss tx_sst_leg
xleg8 d pad en8 vdd vss tx_sst_leg
xleg9 d pad en9 vdd vss tx_sst_leg

cw_d d vss 20f ; wire estimate
cw_pad pad vss 30f ; wire estimate
.ends tx_sst

* One leg. A leg whose enable is low holds both output devices off, so it is
* high impedance at the pad.
.subckt tx_sst_leg d pad en vdd vss

* enable complement, static
xeninv en enb vdd vss tx_sst_inv wn=0.42 wp=0.84

* pull-up gate: low when d and en are high
* The NAND pull-down sets the rising pad edge, so its stack is wide.
xna1 gp d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xna2 gp en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna3 gp d na vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna4 na en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down gate: high when d is low and en is high
* The NOR pull-down turns the output nfet off ahead of the pfet turning on.
xno1 no d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xno2 gn enb no vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xno3 gn d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno4 gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each output device has its own poly, so the device takes only a small
* share of the leg. The nfet share is kept smaller than the pfet share
* because it moves more between the slow and fast corners.
xpu xu gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xresu xu pad vss sky130_fd_pr__res_high_po_2p85 l=1.25
xpd xd gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xresd xd pad vss sky130_fd_pr__res_high_po_2p85 l=1.8
.ends tx_sst_leg

.subckt tx_sst_inv a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_sst_inv
