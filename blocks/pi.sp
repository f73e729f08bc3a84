* Phase interpolator, third version: two CML mixers (data and edge) with no loop inside

* Clock input stage of one PI, the whole load that it puts on i, ib, q and qb
* The first inverters are the load that the clock receiver was sized for.
.subckt pi_front i ib q qb ia iab qa qab vdd vss
xn1_i i_n i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_i i_n i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_i ia i_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_i ia i_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates

xn1_ib ib_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_ib ib_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_ib iab ib_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_ib iab ib_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates

xn1_q q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_q q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_q qa q_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_q qa q_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates

xn1_qb qb_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_qb qb_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_qb qab qb_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_qb qab qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates
.ends pi_front

* Dummy clock input stage for the other wires' PIs
* Device for device the same as pi_front, with the sign gates of both mixers as
* a wire estimate, so that each clock net sees one PI's load.
* Nothing here is biased: the dummy holds no CML stage, only inverters that
* draw switching current from the clock supply, as pi_front does from vdd.
.subckt pi_input i ib q qb vdd vss
xn1_i i_n i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_i i_n i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_i ia i_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_i ia i_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates
xn1_ib ib_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_ib ib_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_ib iab ib_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_ib iab ib_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates
xn1_q q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_q q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_q qa q_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_q qa q_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates
xn1_qb qb_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; receiver's design load
xp1_qb qb_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; receiver's design load
xn2_qb qab qb_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four sign gates
xp2_qb qab qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four sign gates
cw_ia ia vss 30f $ sign gates, estimate
cw_iab iab vss 30f $ sign gates, estimate
cw_qa qa vss 30f $ sign gates, estimate
cw_qab qab vss 30f $ sign gates, estimate
.ends pi_input

* Axis sign on the rail-to-rail clocks, straight when sel is low
* Tristate inverters rather than transmission gates: while sel moves, both
* gates of one output conduct for a moment, and transmission gates then
* shorted a and ab, which the other mixer's buffer of the same axis shares.
* That short left its RC outputs with an offset for a few ns after every
* quadrant boundary of either mixer.
.subckt pi_sign a ab sel out outb vdd vss
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xstraight ab out selb sel vdd vss pi_tristate
xstraightb a outb selb sel vdd vss pi_tristate
xcross a out sel selb vdd vss pi_tristate
xcrossb ab outb sel selb vdd vss pi_tristate
.ends pi_sign

* Tristate inverter, on when en is high
.subckt pi_tristate in out en enb vdd vss
xp1 m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; edges fast against the buffer's rounding
xp2 out enb m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; edges fast against the buffer's rounding
xn2 out en m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; edges fast against the buffer's rounding
xn1 m2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; edges fast against the buffer's rounding
.ends pi_tristate

* CML buffer of one axis
* The pair switches fully on the CMOS clocks, and each output is an RC node
* of the load resistor and a MIM capacitor, about 0.9 ns at tt. The clocks
* reach the unit pairs as near-triangles, so the crossing slope of the sum
* hardly changes with the code. The shared resistor sets the output common
* mode low enough for the lvt switches above the unit pairs.
.subckt pi_buffer inp inn outp outn nbias vdd vss
xbp outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switches fully on the CMOS clocks
xbn outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switches fully on the CMOS clocks
xbt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; 280 uA
xrc vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1 ; about 0.51 kohm, output common mode
xrp top outp vss sky130_fd_pr__res_high_po w=1.41 l=9.4 ; about 2.4 kohm, swing and rounding
xrn top outn vss sky130_fd_pr__res_high_po w=1.41 l=9.4 ; about 2.4 kohm, swing and rounding
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; rounding time constant with xrp
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; rounding time constant with xrn
cw_outp outp vss 20f $ wire estimate
cw_outn outn vss 20f $ wire estimate
.ends pi_buffer

* Mixer unit: both pairs always biased, t steers their drain currents
* With t low the I pair's drains reach the summing nodes and the Q pair's the
* dump, with t high the other way round, so the gate load on the buffers does
* not depend on the code.
.subckt pi_unit ip in qp qn sp sn dump t nbi nbq vdd vss wt=2
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static

xti taili nbi vss vss sky130_fd_pr__nfet_01v8 w={wt} l=0.5 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} ; a copy of one bias diode, weighted
xtq tailq nbq vss vss sky130_fd_pr__nfet_01v8 w={wt} l=0.5 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} ; a copy of one bias diode, weighted

xip dip ip taili vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; long, linear over the rounded swing
xin din in taili vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; long, linear over the rounded swing
xqp dqp qp tailq vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; long, linear over the rounded swing
xqn dqn qn tailq vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; long, linear over the rounded swing

xsip sn tb dip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, small drop for the pair's headroom
xsin sp tb din vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, small drop for the pair's headroom
xsqp sn t dqp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, small drop for the pair's headroom
xsqn sp t dqn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, small drop for the pair's headroom

xdip dump t dip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the steering switch, same pair drain either way
xdin dump t din vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the steering switch, same pair drain either way
xdqp dump tb dqp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the steering switch, same pair drain either way
xdqn dump tb dqn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the steering switch, same pair drain either way
.ends pi_unit

* Limiting stage
.subckt pi_limit inp inn outp outn nbias vdd vss
xlp outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gain of about 2.5 with xrp
xln outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gain of about 2.5 with xrn
xlt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 300 uA
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=9.7 ; about 2.5 kohm, swing of 0.75 V at most
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=9.7 ; about 2.5 kohm, swing of 0.75 V at most
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate
.ends pi_limit

* One side of the converter: AC coupling into an inverter held at its own trip point
* x is biased from vm, a shorted copy of the inverter, not from the inverter's
* own output: a feedback resistor from the output fed a current that followed
* the output's swing back into x and made the delay follow the mixer's amplitude.
.subckt pi_half in out vm vdd vss
xcc in x sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; passes most of the swing into the inverter's gate
xrf x vm vss sky130_fd_pr__res_high_po w=0.35 l=28 ; about 29 kohm, 3 ns with xcc, settles from rest in the start-up
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast, its delay follows the input slope least
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fast, its delay follows the input slope least
xn2 out y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the output inverter
xp2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the output inverter
cw_x x vss 2f $ wire estimate
cw_y y vss 3f $ wire estimate
.ends pi_half

* CML to CMOS and the output drivers
* Both halves are alike and the outputs are cross-coupled, so each output's
* rising and falling edges come from one rising and one falling path.
.subckt pi_out inp inn out outb vdd vss
xhp inp zn vm vdd vss pi_half
xhn inn zp vm vdd vss pi_half
cw_zp zp vss 5f $ wire estimate
cw_zn zn vss 5f $ wire estimate

* trip point reference
xrn vm vm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of xn1, same ratio and trip point
xrp vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xp1, same ratio and trip point
xcvm vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds vm against the two halves' currents
cw_vm vm vss 5f $ wire estimate

* drivers into a slicer's clock devices, a demux and the divider
xon out zn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 90 fF of next stage and wire
xop out zn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 90 fF of next stage and wire
xobn outb zp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 90 fF of next stage and wire
xobp outb zp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 90 fF of next stage and wire
xkon out outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a sixth of the driver, ties the two outputs' edges
xkop out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a sixth of the driver, ties the two outputs' edges
xkobn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a sixth of the driver, ties the two outputs' edges
xkobp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a sixth of the driver, ties the two outputs' edges
.ends pi_out

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb nbias vdd vss
xsign_i ia iab si mip min vdd vss pi_sign
xsign_q qa qab sq mqp mqn vdd vss pi_sign
cw_mip mip vss 5f $ wire estimate
cw_min min vss 5f $ wire estimate
cw_mqp mqp vss 5f $ wire estimate
cw_mqn mqn vss 5f $ wire estimate
* tail gate lines, one for each axis and one for the limiter, each filtered
* After a sign change the flipped buffer's RC outputs carry an offset for a
* few ns, and its tails and its units' tails then kick their gate line at
* the clock frequency. On one shared line that moved the other axis's and
* the limiter's currents in step with the clock, and the output duty and
* phase at a quadrant boundary were off by up to 14 ps for more than 2 ns.
xrbi nbias nbi vss sky130_fd_pr__res_high_po w=0.35 l=9.6 ; about 10 kohm, filters the other lines' kicks
xrbq nbias nbq vss sky130_fd_pr__res_high_po w=0.35 l=9.6 ; about 10 kohm, filters the other lines' kicks
xrbl nbias nbl vss sky130_fd_pr__res_high_po w=0.35 l=9.6 ; about 10 kohm, filters the other lines' kicks
xcbi nbi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; a few ns with xrbi, within the start-up
xcbq nbq vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; a few ns with xrbq, within the start-up
xcbl nbl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; a few ns with xrbl, within the start-up
cw_nbi nbi vss 10f $ wire estimate
cw_nbq nbq vss 10f $ wire estimate
cw_nbl nbl vss 10f $ wire estimate

xbuf_i mip min ip in nbi vdd vss pi_buffer
xbuf_q mqp mqn qp qn nbq vdd vss pi_buffer

* units
xu0 ip in qp qn sp sn dump t0 nbi nbq vdd vss pi_unit wt=2
xu1 ip in qp qn sp sn dump t1 nbi nbq vdd vss pi_unit wt=2
xu2 ip in qp qn sp sn dump t2 nbi nbq vdd vss pi_unit wt=2
xu3 ip in qp qn sp sn dump t3 nbi nbq vdd vss pi_unit wt=2
xu4 ip in qp qn sp sn dump t4 nbi nbq vdd vss pi_unit wt=2
xu5 ip in qp qn sp sn dump t5 nbi nbq vdd vss pi_unit wt=2
xu6 ip in qp qn sp sn dump t6 nbi nbq vdd vss pi_unit wt=2
xu7 ip in qp qn sp sn dump t7 nbi nbq vdd vss pi_unit wt=2
xu8 ip in qp qn sp sn dump t8 nbi nbq vdd vss pi_unit wt=2
xu9 ip in qp qn sp sn dump t9 nbi nbq vdd vss pi_unit wt=2
xu10 ip in qp qn sp sn dump t10 nbi nbq vdd vss pi_unit wt=2
xu11 ip in qp qn sp sn dump t11 nbi nbq vdd vss pi_unit wt=2
xu12 ip in qp qn sp sn dump t12 nbi nbq vdd vss pi_unit wt=2
xu13 ip in qp qn sp sn dump t13 nbi nbq vdd vss pi_unit wt=2
xu14 ip in qp qn sp sn dump t14 nbi nbq vdd vss pi_unit wt=2
xu15 ip in qp qn sp sn dump t15 nbi nbq vdd vss pi_unit wt=2

* summing and dump loads
* The dump always carries half of the units' current, so its resistor is half
* a summing load and every pair drain sits at the same level either way.
xrsp vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=11.8 ; about 3 kohm, summing swing
xrsn vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=11.8 ; about 3 kohm, summing swing
xrdump vdd dump vss sky130_fd_pr__res_high_po w=1.41 l=5 ; about 1.4 kohm, half of xrsp
cw_sp sp vss 20f $ wire estimate
cw_sn sn vss 20f $ wire estimate
cw_dump dump vss 20f $ wire estimate

xlim sp sn lp ln nbl vdd vss pi_limit
xout lp ln clk clkb vdd vss pi_out
.ends pi_mixer

.subckt pi i ib q qb ibias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd vss

* bias, five copies of the unit tail device at a fifth of ibias each
xd0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit tail device
xd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit tail device
xd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit tail device
xd3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit tail device
xd4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit tail device
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds the 84 tail gates against drain kicks
cw_ibias ibias vss 20f $ wire estimate

xfront i ib q qb ia iab qa qab vdd vss pi_front
cw_ia ia vss 10f $ wire estimate
cw_iab iab vss 10f $ wire estimate
cw_qa qa vss 10f $ wire estimate
cw_qab qab vss 10f $ wire estimate

xdata ia iab qa qab dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ clk_d clk_db ibias vdd vss pi_mixer
xedge ia iab qa qab et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_e clk_eb ibias vdd vss pi_mixer
.ends pi
