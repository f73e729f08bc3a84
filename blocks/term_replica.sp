* Termination calibration replica with its comparator

.subckt term_replica pin dn0 dn1 dn2 dn3 dn4 dn5 dn_en
+ up0 up1 up2 up3 up4 up5 up_en dntwo0 dntwo1 dntwo2 dntwo3 dntwo4 dntwo5 dntwo_en
+ sel swap clk out vdd vss

* replica halves
* The pin's half meets the external reference resistor. The internal node
* carries the pull-up half against the second pull-down half and no
* reference, which gives both steps the same slope of about 4.5 mV/ohm.
xdown pin dn0 dn1 dn2 dn3 dn4 dn5 dn_en vdd vss term_replica_down
xup node up0 up1 up2 up3 up4 up5 up_en vdd vss term_replica_up
xdowntwo node dntwo0 dntwo1 dntwo2 dntwo3 dntwo4 dntwo5 dntwo_en vdd vss term_replica_down

* reference
xvref vref vdd vss vref_div

* node select
xselinv sel selb vdd vss term_replica_inv ; minimum, static
xselpin pin pick selb sel vdd vss term_replica_switch
xselnode node pick sel selb vdd vss term_replica_switch

* The reference passes through a copy of the node select, one switch on and
* one off, so both comparator inputs see the same switches and wire. With
* vref straight into the swap, the slicer's kickback settled more slowly on
* the selected node and moved the trip at tt by 16 to 20 mV in both
* orientations, which swapping cannot cancel.
xrefon vref refpick vdd vss vdd vss term_replica_switch
xrefoff vref refpick vss vdd vdd vss term_replica_switch

* input swap
* With swap low, out is high when the selected node is above vref.
xswapinv swap swapb vdd vss term_replica_inv ; minimum, static
xpickp pick inp swapb swap vdd vss term_replica_switch
xrefn refpick inn swapb swap vdd vss term_replica_switch
xpickn pick inn swap swapb vdd vss term_replica_switch
xrefp refpick inp swap swapb vdd vss term_replica_switch

* clock buffer and comparator
xclk1 clk clkb vdd vss term_replica_inv fingers=2 wp=2 ; light load on the word clock
xclk2 clkb sclk vdd vss term_replica_inv fingers=5 wp=4 ; drives the slicer's 12 um tail and its resets
xcomp inp inn sclk out outb vdd vss slicer

* wire estimates
cw_pin pin vss 15f
cw_node node vss 10f
cw_pick pick vss 5f
cw_refpick refpick vss 5f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_sclk sclk vss 5f
cw_outb outb vss 2f
.ends term_replica

* Pull-down half of rx_term with an enable. Units, legs and switches are
* rx_term's, so R(code) tracks it. The enable only moves the gate drive:
* each bit reaches its switch gate through a transmission gate that the
* enable opens, and a clamp holds the gate low while it is closed. The base
* switch follows the enable alone.

.subckt term_replica_down node b0 b1 b2 b3 b4 b5 en vdd vss

* gate drive
* Each driver is scaled to its switch's gate so that a code change settles
* well inside half a word clock at ss. With minimum drivers the node was
* still 2 mV short 3.8 ns after the halves were enabled.
xenb en enb vdd vss term_replica_inv fingers=2 wp=2 ; drives the six pass gates and the base buffer
xenbuf enb gbase vdd vss term_replica_inv fingers=5 wp=4 ; 48 um base switch
xpass0 b0 g0 en enb vdd vss term_replica_tgate fingers=1 wp=0.84 ; 0.75 um switch
xpass1 b1 g1 en enb vdd vss term_replica_tgate fingers=1 wp=0.84 ; 1.5 um switch
xpass2 b2 g2 en enb vdd vss term_replica_tgate fingers=1 wp=0.84 ; 3 um switch
xpass3 b3 g3 en enb vdd vss term_replica_tgate fingers=1 wp=0.84 ; 6 um switch
xpass4 b4 g4 en enb vdd vss term_replica_tgate fingers=2 wp=2 ; 12 um switch
xpass5 b5 g5 en enb vdd vss term_replica_tgate fingers=5 wp=4 ; 24 um switch
xclamp0 g0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xclamp1 g1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xclamp2 g2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xclamp3 g3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xclamp4 g4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xclamp5 g5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static

* base, 8 units
xrb_0 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_1 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_2 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_3 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_4 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_5 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_6 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xrb_7 node base vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xswb base gbase vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 ; rx_term base switch

* bit 0, 4 units in series
xr0_0 node n0_1 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr0_1 n0_1 n0_2 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr0_2 n0_2 n0_3 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr0_3 n0_3 s0 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xsw0 s0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; rx_term bit 0 switch

* bit 1, 2 units in series
xr1_0 node n1_1 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr1_1 n1_1 s1 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xsw1 s1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; rx_term bit 1 switch

* bit 2, one unit
xr2_0 node s2 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xsw2 s2 g2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; rx_term bit 2 switch

* bit 3, 2 units in parallel
xr3_0 node s3 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr3_1 node s3 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xsw3 s3 g3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 ; rx_term bit 3 switch

* bit 4, 4 units in parallel
xr4_0 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr4_1 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr4_2 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr4_3 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xsw4 s4 g4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 ; rx_term bit 4 switch

* bit 5, 8 units in parallel
xr5_0 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_1 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_2 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_3 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_4 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_5 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_6 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xr5_7 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.84 ; rx_term pull-down unit
xsw5 s5 g5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 ; rx_term bit 5 switch
.ends term_replica_down

* Pull-up half of rx_term with an enable, built the same way. A pfet
* switch is on when its NAND output is low.

.subckt term_replica_up node b0 b1 b2 b3 b4 b5 en vdd vss

* gate drive, scaled to each switch's gate as in the pull-down half
xenb en gbase vdd vss term_replica_inv fingers=10 wp=4 ; 128 um base switch
xnand0 b0 en g0 vdd vss term_replica_nand ; 1.5 um switch
xnand1 b1 en g1 vdd vss term_replica_nand ; 3 um switch
xnand2 b2 en g2 vdd vss term_replica_nand ; 6 um switch
xnand3 b3 en g3 vdd vss term_replica_nand fingers=2 wp=0.84 ; 12 um switch
xnand4 b4 en g4 vdd vss term_replica_nand fingers=4 wp=1 ; 24 um switch
xnand5 b5 en g5 vdd vss term_replica_nand fingers=7 wp=2 ; 48 um switch

* base, 8 units
xrb_0 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_1 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_2 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_3 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_4 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_5 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_6 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xrb_7 node base vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xswb base gbase vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 ; rx_term base switch

* bit 0, 4 units in series
xr0_0 node n0_1 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr0_1 n0_1 n0_2 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr0_2 n0_2 n0_3 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr0_3 n0_3 s0 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xsw0 s0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; rx_term bit 0 switch

* bit 1, 2 units in series
xr1_0 node n1_1 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr1_1 n1_1 s1 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xsw1 s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; rx_term bit 1 switch

* bit 2, one unit
xr2_0 node s2 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xsw2 s2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; rx_term bit 2 switch

* bit 3, 2 units in parallel
xr3_0 node s3 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr3_1 node s3 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xsw3 s3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 ; rx_term bit 3 switch

* bit 4, 4 units in parallel
xr4_0 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr4_1 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr4_2 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr4_3 node s4 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xsw4 s4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 ; rx_term bit 4 switch

* bit 5, 8 units in parallel
xr5_0 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_1 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_2 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_3 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_4 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_5 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_6 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xr5_7 node s5 vss sky130_fd_pr__res_high_po_0p69 l=1.45 ; rx_term pull-up unit
xsw5 s5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 ; rx_term bit 5 switch
.ends term_replica_up

* Driver nfets are built from 0.42 um devices in parallel (fingers). The
* kit's wider 0.15 um nfets take ten times the Newton iterations in a DC
* sweep at -40 C, which made the 64 x 64 table cost minutes at ff.
.subckt term_replica_inv a y vdd vss fingers=1 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
.ends term_replica_inv

.subckt term_replica_nand a b y vdd vss fingers=1 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
.ends term_replica_nand

* Signal switches of the node select, the reference and the swap. They pass
* levels near mid-supply, where standard-Vt devices were both nearly off at
* ss -40 C 1.71 V: the comparator inputs kept the slicer's kickback and sat
* up to 60 mV off their node. The lvt pfet is long and wide, because at
* 0.35 um it left 3 mV on the node at ff 125 C 1.71 V.
.subckt term_replica_switch a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; conducts at mid-supply cold
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.42 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; conducts at mid-supply cold, leaks little hot
.ends term_replica_switch

* Every load of these switches is a gate, so they carry no DC current and
* their size only sets a settling time of a few tens of ps. The default
* pfet is about twice the nfet for its lower mobility.
.subckt term_replica_tgate a b on off vdd vss fingers=2 wp=2
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xp a off b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends term_replica_tgate
