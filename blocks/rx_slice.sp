* rx_slice: receive side of one data wire and the forwarded-clock path
* Included by the lane decks after the block netlists. The frame enable hops
* clk_d -> clk_eb -> clk_db -> clk_e, 750 ps a hop, so every demux retimes it
* with most of a cycle to spare.

.subckt rx_slice dpad ipad qpad ibias
+ up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ rstb
+ d0q0 d0q1 d0q2 d0q3 d1q0 d1q1 d1q2 d1q3 e0q0 e0q1 e0q2 e0q3 e1q0 e1q1 e1q2 e1q3 clk250
+ vref clk_d clk_db clk_e clk_eb
+ vrx vpi vck vss

* data pad and termination
xdpad dpad vrx vss pad_esd
xdterm dpad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vrx vss rx_term
xvref vref vrx vss vref_div

* slicers
xsd0 dpad vref clk_d  d0 d0b vrx vss slicer
xsd1 dpad vref clk_db d1 d1b vrx vss slicer
xse0 dpad vref clk_e  e0 e0b vrx vss slicer
xse1 dpad vref clk_eb e1 e1b vrx vss slicer

* the four PI clocks to their slicer, demux and (clk_d) divider, wire estimates
cw_clk_d clk_d vss 30f
cw_clk_db clk_db vss 30f
cw_clk_e clk_e vss 30f
cw_clk_eb clk_eb vss 30f

* slicer outputs to their demuxes, wire estimates
cw_d0 d0 vss 5f
cw_d1 d1 vss 5f
cw_e0 e0 vss 5f
cw_e1 e1 vss 5f

* divider and demuxes, frame enable chained d0 -> e1 -> d1 -> e0
xdiv clk_d rstb frame clk250 vrx vss rxdiv
xmd0 d0 clk_d  frame d0q0 d0q1 d0q2 d0q3 fen1 vrx vss demux4
xme1 e1 clk_eb fen1  e1q0 e1q1 e1q2 e1q3 fen2 vrx vss demux4
xmd1 d1 clk_db fen2  d1q0 d1q1 d1q2 d1q3 fen3 vrx vss demux4
xme0 e0 clk_e  fen3  e0q0 e0q1 e0q2 e0q3 fen4 vrx vss demux4

* enable chain and the words into the logic: wire plus a flop input, estimated
cw_frame frame vss 10f
cw_fen1 fen1 vss 10f
cw_fen2 fen2 vss 10f
cw_fen3 fen3 vss 10f
cw_clk250 clk250 vss 10f
cw_d0q0 d0q0 vss 10f
cw_d0q1 d0q1 vss 10f
cw_d0q2 d0q2 vss 10f
cw_d0q3 d0q3 vss 10f
cw_d1q0 d1q0 vss 10f
cw_d1q1 d1q1 vss 10f
cw_d1q2 d1q2 vss 10f
cw_d1q3 d1q3 vss 10f
cw_e0q0 e0q0 vss 10f
cw_e0q1 e0q1 vss 10f
cw_e0q2 e0q2 vss 10f
cw_e0q3 e0q3 vss 10f
cw_e1q0 e1q0 vss 10f
cw_e1q1 e1q1 vss 10f
cw_e1q2 e1q2 vss 10f
cw_e1q3 e1q3 vss 10f

* forwarded clock: pads, terminations at the broadcast code, receivers
xipad ipad vck vss pad_esd
xqpad qpad vck vss pad_esd
xiterm ipad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vck vss rx_term
xqterm qpad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vck vss rx_term
xirx ipad ck_i ck_ib vck vss clk_rx
xqrx qpad ck_q ck_qb vck vss clk_rx

* phase interpolator
xpi ck_i ck_ib ck_q ck_qb ibias
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_d clk_db clk_e clk_eb vpi vss pi

* the other fifteen wires' PI inputs on the shared clock, and the distribution
* wire to sixteen PIs (about 1 mm), as estimates
xpidummy ck_i ck_ib ck_q ck_qb vck vss pi_dummy_input m=15
cw_ck_i  ck_i  vss 150f
cw_ck_ib ck_ib vss 150f
cw_ck_q  ck_q  vss 150f
cw_ck_qb ck_qb vss 150f
.ends rx_slice

* Another wire's PI input stage, the load of the fifteen other PIs on the
* shared clock. It copies the PI's pi_front (a test holds the two alike), with
* the two mixers' inverter gates on its outputs as capacitors. It holds only
* inverters, so a copy draws no static current on the clock supply. It is
* written here because the netlist of the cells keeps only what pi
* instantiates, and the drawn PI will be extracted flat.
.subckt pi_dummy_input i ib q qb vdd vss
xn_i ia i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_i ia i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
xn_ib iab ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_ib iab ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
xn_q qa q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_q qa q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
xn_qb qab qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_qb qab qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
cw_ia ia vss 10f $ wire estimate
cw_iab iab vss 10f $ wire estimate
cw_qa qa vss 10f $ wire estimate
cw_qab qab vss 10f $ wire estimate
cg_ia ia vss 6f $ two mixer inverter gates, estimate
cg_iab iab vss 6f $ two mixer inverter gates, estimate
cg_qa qa vss 6f $ two mixer inverter gates, estimate
cg_qab qab vss 6f $ two mixer inverter gates, estimate
.ends pi_dummy_input
