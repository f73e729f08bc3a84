* Phase interpolator: two CML mixers (data and edge code) with no loop inside

* Clock input stage, the whole load of one PI on i, ib, q and qb
.subckt pi_front i ib q qb ia iab qa qab vdd vss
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
.ends pi_front

.subckt pi_inverter a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pi_inverter


* Axis buffer: a switched pair into two RC poles, then a linear stage that
* drives the unit pair gates, with the axis sign set on its drains
* The switched pair steers its whole tail at the crossing of the rail-to-rail
* clocks, and the ladder (about 4.8 kohm with 17 fF, then 4 kohm with 21 fF)
* rounds the square current. The linear stage's 1.2 kohm loads with the
* unit pair gates and the bus wire make the third pole, about 0.12 ns. The
* sign is set by four pfets between the linear stage's drains and the bus
* loads, so the ladder's state is never turned over: after a sign change only
* the bus reverses, within the third pole's few tenths of a nanosecond. A
* sign set on the rail-to-rail clocks ahead of the ladder left the joining
* unit on an axis that took about 0.4 ns a decade to turn over, 5.6 ps off
* 1 ns after the change at tt.
.subckt pi_buffer a ab sel gp gn nbias vdd vss
xa outn a tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switches fully on a 1.8 V swing
xab outp ab tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switches fully on a 1.8 V swing
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; three unit tails, 75 uA
xrs vdd top vss sky130_fd_pr__res_high_po w=1 l=5 ; about 2 kohm, ladder common mode for the linear stage
xrp top outp vss sky130_fd_pr__res_high_po w=1 l=13.6 ; about 4.8 kohm, swing and first pole
xrn top outn vss sky130_fd_pr__res_high_po w=1 l=13.6 ; about 4.8 kohm, swing and first pole
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 ; about 17 fF, first pole
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 ; about 17 fF, first pole
xrhp outp hp vss sky130_fd_pr__res_high_po w=1 l=11.2 ; about 4 kohm, second pole
xrhn outn hn vss sky130_fd_pr__res_high_po w=1 l=11.2 ; about 4 kohm, second pole
xchp hp vss sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 ; about 21 fF, second pole
xchn hn vss sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 ; about 21 fF, second pole
xla da hp tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gain near 1 on 1.2 kohm, linear over the rounded swing
xlb db hn tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gain near 1 on 1.2 kohm, linear over the rounded swing
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; six unit tails, 150 uA
xinv sel selb vdd vss pi_inverter wn=0.42 wp=0.84 ; two sign switch gates
xs da sel gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; straight while sel is low, about 0.1 V drop at 75 uA
xsb db sel gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; straight while sel is low, about 0.1 V drop at 75 uA
xc da selb gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; crossed while sel is high
xcb db selb gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; crossed while sel is high
xrs2 vdd top2 vss sky130_fd_pr__res_high_po w=1 l=3.67 ; about 1.6 kohm, unit gate common mode for their headroom
xrgp top2 gp vss sky130_fd_pr__res_high_po w=1 l=2.53 ; about 1.2 kohm, gain and the third pole
xrgn top2 gn vss sky130_fd_pr__res_high_po w=1 l=2.53 ; about 1.2 kohm, gain and the third pole
cw_outp outp vss 5f $ wire estimate
cw_outn outn vss 5f $ wire estimate
cw_hp hp vss 5f $ wire estimate
cw_hn hn vss 5f $ wire estimate
cw_da da vss 2f $ wire estimate
cw_db db vss 2f $ wire estimate
cw_top top vss 5f $ wire estimate
cw_top2 top2 vss 5f $ wire estimate
cw_tail tail vss 5f $ wire estimate
cw_tail2 tail2 vss 5f $ wire estimate
.ends pi_buffer

* Mixer unit: both pairs always biased, t steers their drain currents
* The I pair reaches the summing nodes while t is low and the Q pair while t
* is high. The other pair's drains go to vdd through a twin switch, so the
* pair drains sit at the same level either way and the clock load does not
* depend on the code. The tail width w sets the unit's weight.
.subckt pi_unit ip in qp qn outp outn t nbias vdd vss w=4
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four switch gates
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; four switch gates

* tails, one gate each, copies of the bias diode's device at w = 4 um; a
* length of 0.5 um keeps the bias node's gate load small enough to start in
* about 20 ns
xtail_i si nbias vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} ; weight, low saturation voltage
xtail_q sq nbias vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} ; weight, low saturation voltage

* pairs, long enough to stay near linear over the rounded clock
xip dip ip si vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; linear range against headroom
xin din in si vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; linear range against headroom
xqp dqp qp sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; linear range against headroom
xqn dqn qn sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; linear range against headroom

* steering to the summing nodes, lvt and wide so that the pair drains sit high
xs_ip outn tb dip vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; pair headroom
xs_in outp tb din vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; pair headroom
xs_qp outn t dqp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; pair headroom
xs_qn outp t dqn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; pair headroom

* steering to vdd, twins of the above
xd_ip vdd t dip vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same drain level as the summing switch
xd_in vdd t din vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same drain level as the summing switch
xd_qp vdd tb dqp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same drain level as the summing switch
xd_qn vdd tb dqn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same drain level as the summing switch
.ends pi_unit

* Limiting stage, 0.7 V swing
.subckt pi_limit inp inn outp outn nbias vdd vss
xp outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gain near 5
xn outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gain near 5
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; six unit tails, 150 uA
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=13.2 ; about 4.7 kohm
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=13.2 ; about 4.7 kohm
cw_tail tail vss 5f $ wire estimate
.ends pi_limit

* Set-reset gate of the converter: y rises when a falls, a stage before b
* falls, and falls when b rises while a is high. b arrives last, so it sits
* next to y in the stack.
.subckt pi_nand a b y vdd vss wn=1 wp=1
xn1 y b mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cw_mid mid vss 1f $ wire estimate
.ends pi_nand

* CML to CMOS
* Each side is AC-coupled into an inverter whose input rests at the trip
* point of a shorted copy, so a clock of 50 % duty crosses the trip point at
* the middle of its edges. Both edges of every output are timed by a rising
* crossing at a coupled input, out's rising edge by xn's and its falling edge
* by xp's, through two identical chains. A chain's rising and falling edges
* differ with the n and p skew of the process, and the first inverter, fed by
* the slow coupled swing, differs most: an output timed by both polarities of
* one chain ran at 48.5 % duty at sf and 50.7 % at fs (design deck).
.subckt pi_cmos inp inn out outb vdd vss
xrepn vtrip vtrip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy of the first inverter
xrepp vtrip vtrip vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; copy of the first inverter
xcrep vtrip vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds the trip level against the ripple of both sides
cw_vtrip vtrip vss 5f $ wire estimate

* Coupling, about 4 ns. A code step shifts the limiter's output by one step
* within a cycle, which leaves the coupling capacitors a charge of the step
* times the swing over this time constant: at 2.5 and 0.6 ns it moved the
* outputs' rising edges by 1 to 2.6 ps 1 ns after a step at ss, at 4 ns by
* under 0.8 ps. From rest the outputs settle within 1 ps in about 40 ns.
xcp inp xp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, eight times the gate
xcn inn xn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, eight times the gate
xrp vtrip xp vss sky130_fd_pr__res_high_po w=0.35 l=38.3 ; about 37 kohm
xrn vtrip xn vss sky130_fd_pr__res_high_po w=0.35 l=38.3 ; about 37 kohm
cw_xp xp vss 3f $ wire estimate
cw_xn xn vss 3f $ wire estimate

* chains, alike on both sides
xg1p xp yp vdd vss pi_inverter wn=0.5 wp=1.5 ; p three times n, trip near mid-supply
xg1n xn yn vdd vss pi_inverter wn=0.5 wp=1.5 ; p three times n, trip near mid-supply
xg2p yp wp vdd vss pi_inverter wn=0.7 wp=2 ; light load on the first stage
xg2n yn wn vdd vss pi_inverter wn=0.7 wp=2 ; light load on the first stage
xg3p wp zp vdd vss pi_inverter wn=1.5 wp=4 ; drives the fourth stage and a set-reset gate
xg3n wn zn vdd vss pi_inverter wn=1.5 wp=4 ; drives the fourth stage and a set-reset gate
xg4p zp up vdd vss pi_inverter wn=1.1 wp=2.75 ; p to n 2.5 for the duty's spread over ss and ff
xg4n zn un vdd vss pi_inverter wn=1.1 wp=2.75 ; p to n 2.5 for the duty's spread over ss and ff
cw_yp yp vss 3f $ wire estimate
cw_yn yn vss 3f $ wire estimate
cw_wp wp vss 3f $ wire estimate
cw_wn wn vss 3f $ wire estimate
cw_zp zp vss 3f $ wire estimate
cw_zn zn vss 3f $ wire estimate
cw_up up vss 3f $ wire estimate
cw_un un vss 3f $ wire estimate

* Set and reset. xn's crossing sets out through zn falling, xp's resets it
* through up rising, so the reset takes one stage more. The gates' n and p
* widths put back that stage at tt and hold the duty within about 0.5 % over
* the n and p skew, ss and ff (converter design deck).
xset zn up m vdd vss pi_nand wn=3 wp=1.65 ; reset stack against the set pfet, duty at tt
xsetb zp un mb vdd vss pi_nand wn=3 wp=1.65 ; reset stack against the set pfet, duty at tt
cw_m m vss 3f $ wire estimate
cw_mb mb vss 3f $ wire estimate

* output drivers and their cross-coupled pair
xb1 m k vdd vss pi_inverter wn=1.3 wp=4.5 ; drives the output driver, weak n for the duty over ss and ff
xb1b mb kb vdd vss pi_inverter wn=1.3 wp=4.5 ; drives the output driver, weak n for the duty over ss and ff
cw_k k vss 3f $ wire estimate
cw_kb kb vss 3f $ wire estimate
xdrv k out vdd vss pi_inverter wn=3.1 wp=9.7 ; slicer, demux and divider clocks, 30 fF of wire
xdrvb kb outb vdd vss pi_inverter wn=3.1 wp=9.7 ; slicer, demux and divider clocks, 30 fF of wire
xk out outb vdd vss pi_inverter wn=1 wp=2.5 ; a third of the driver
xkb outb out vdd vss pi_inverter wn=1 wp=2.5 ; a third of the driver
.ends pi_cmos

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb nbias vdd vss

* clocks back to true polarity, one set a mixer so that each mixer's
* switched pairs load their own inverters
xi ia ic vdd vss pi_inverter wn=0.5 wp=1 ; one switched pair gate and its wire
xib iab ibc vdd vss pi_inverter wn=0.5 wp=1 ; one switched pair gate and its wire
xq qa qc vdd vss pi_inverter wn=0.5 wp=1 ; one switched pair gate and its wire
xqb qab qbc vdd vss pi_inverter wn=0.5 wp=1 ; one switched pair gate and its wire
cw_ic ic vss 5f $ wire estimate
cw_ibc ibc vss 5f $ wire estimate
cw_qc qc vss 5f $ wire estimate
cw_qbc qbc vss 5f $ wire estimate

* axis signs and buffers
xbi ic ibc si ip in nbias vdd vss pi_buffer
xbq qc qbc sq qp qn nbias vdd vss pi_buffer
cw_ip ip vss 20f $ wire estimate
cw_in in vss 20f $ wire estimate
cw_qp qp vss 20f $ wire estimate
cw_qn qn vss 20f $ wire estimate

* units
* The weights are symmetric because the decode reverses the unit order
* every other quadrant. The end units are heavier because the rounded clocks
* move the phase least per unit of current near an axis.
xu0 ip in qp qn outp outn t0 nbias vdd vss pi_unit w=6.27
xu1 ip in qp qn outp outn t1 nbias vdd vss pi_unit w=5.19
xu2 ip in qp qn outp outn t2 nbias vdd vss pi_unit w=4.35
xu3 ip in qp qn outp outn t3 nbias vdd vss pi_unit w=3.76
xu4 ip in qp qn outp outn t4 nbias vdd vss pi_unit w=3.37
xu5 ip in qp qn outp outn t5 nbias vdd vss pi_unit w=3.12
xu6 ip in qp qn outp outn t6 nbias vdd vss pi_unit w=2.97
xu7 ip in qp qn outp outn t7 nbias vdd vss pi_unit w=2.95
xu8 ip in qp qn outp outn t8 nbias vdd vss pi_unit w=2.95
xu9 ip in qp qn outp outn t9 nbias vdd vss pi_unit w=2.97
xu10 ip in qp qn outp outn t10 nbias vdd vss pi_unit w=3.12
xu11 ip in qp qn outp outn t11 nbias vdd vss pi_unit w=3.37
xu12 ip in qp qn outp outn t12 nbias vdd vss pi_unit w=3.76
xu13 ip in qp qn outp outn t13 nbias vdd vss pi_unit w=4.35
xu14 ip in qp qn outp outn t14 nbias vdd vss pi_unit w=5.19
xu15 ip in qp qn outp outn t15 nbias vdd vss pi_unit w=6.27

* summing loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1 l=2.68 ; about 1.25 kohm
xrln vdd outn vss sky130_fd_pr__res_high_po w=1 l=2.68 ; about 1.25 kohm
cw_outp outp vss 20f $ wire estimate
cw_outn outn vss 20f $ wire estimate

* Two limiting stages. With one, the converter's delay followed the mixer's
* amplitude and slope by up to 20 ps across a quadrant. A third evens the
* steps a little more, but with the set-reset converter it left the PI's
* delay at ss past the 1 ns settling reading (11 ps off on the steps down).
xlim outp outn mp mn nbias vdd vss pi_limit
xlim2 mp mn kp kn nbias vdd vss pi_limit
cw_mp mp vss 5f $ wire estimate
cw_mn mn vss 5f $ wire estimate
cw_kp kp vss 5f $ wire estimate
cw_kn kn vss 5f $ wire estimate
xcmos kp kn clk clkb vdd vss pi_cmos
.ends pi_mixer

.subckt pi i ib q qb ibias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd vss

* bias diode, four copies of the unit tail device, 25 uA each
xbias0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit tail device
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit tail device
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit tail device
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit tail device
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; code-change kicks through the tail gates
cw_ibias ibias vss 20f $ wire estimate

xfront i ib q qb ia iab qa qab vdd vss pi_front

xdata ia iab qa qab dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ clk_d clk_db ibias vdd vss pi_mixer
xedge ia iab qa qab et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_e clk_eb ibias vdd vss pi_mixer
.ends pi
