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

.subckt pi_tgate a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one buffer gate behind it
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one buffer gate behind it
.ends pi_tgate

* Axis sign on the rail-to-rail clocks, straight while sel is low
* Each input always reaches exactly one output, so the load on the clocks
* does not change with sel.
.subckt pi_sign a ab sel y yb vdd vss
xinv sel selb vdd vss pi_inverter wn=0.42 wp=0.84 ; four transmission gates
xs a y selb sel vdd vss pi_tgate
xsb ab yb selb sel vdd vss pi_tgate
xc ab y sel selb vdd vss pi_tgate
xcb a yb sel selb vdd vss pi_tgate
.ends pi_sign

* Axis buffer: a switched pair into two RC poles
* The pair steers its whole tail at the crossing of the rail-to-rail clocks.
* The buffer node (1.8 kohm, about 60 fF) and the pair-gate bus (1.5 kohm,
* about 80 fF with the gates and the wire) round the square current into a
* clock of about 0.35 V differential peak to peak at the unit pairs. Two
* poles leave the clock closer to symmetric about its peaks than one larger
* pole, which lopsided the steps across each quadrant. The shared resistor
* sets the common mode of the pair gates for the units' headroom.
.subckt pi_buffer a ab gp gn nbias vdd vss
xa outn a tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switches fully on a 1.8 V swing
xab outp ab tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switches fully on a 1.8 V swing
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; eight unit tails, 200 uA
xrs vdd top vss sky130_fd_pr__res_high_po w=1 l=1.14 ; about 0.75 kohm, gate common mode
xrp top outp vss sky130_fd_pr__res_high_po w=1 l=4.38 ; about 1.8 kohm, swing and first pole
xrn top outn vss sky130_fd_pr__res_high_po w=1 l=4.38 ; about 1.8 kohm, swing and first pole
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; first pole
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; first pole
xrgp outp gp vss sky130_fd_pr__res_high_po w=1 l=3.45 ; about 1.5 kohm, second pole
xrgn outn gn vss sky130_fd_pr__res_high_po w=1 l=3.45 ; about 1.5 kohm, second pole
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; second pole with the unit gates
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; second pole with the unit gates
cw_outp outp vss 5f $ wire estimate
cw_outn outn vss 5f $ wire estimate
cw_top top vss 5f $ wire estimate
cw_tail tail vss 5f $ wire estimate
.ends pi_buffer

* Mixer unit: both pairs always biased, t steers their drain currents
* The I pair reaches the summing nodes while t is low and the Q pair while t
* is high. The other pair's drains go to vdd through a twin switch, so the
* pair drains sit at the same level either way and the clock load does not
* depend on the code. The tail width w sets the unit's weight.
.subckt pi_unit ip in qp qn outp outn t nbias vdd vss w=8
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four switch gates
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; four switch gates

* tails, one gate each, copies of the bias diode's device at w = 8 um
xtail_i si nbias vss vss sky130_fd_pr__nfet_01v8 w={w} l=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} ; weight, low saturation voltage
xtail_q sq nbias vss vss sky130_fd_pr__nfet_01v8 w={w} l=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} ; weight, low saturation voltage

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
xp outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gain near 5
xn outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gain near 5
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; eight unit tails, 200 uA
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=9.6 ; about 3.5 kohm
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=9.6 ; about 3.5 kohm
cw_tail tail vss 5f $ wire estimate
.ends pi_limit

* CML to CMOS
* Each side is AC-coupled into an inverter whose input rests at the trip
* point of a shorted copy, so a clock of 50 % duty crosses the trip point at
* the middle of its edges. The two sides are alike and the outputs are
* cross-coupled, so each output's rising and falling edges average its own
* chain with the other side's.
.subckt pi_cmos inp inn out outb vdd vss
xrepn vtrip vtrip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy of the first inverter
xrepp vtrip vtrip vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; copy of the first inverter
xcrep vtrip vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds the trip level against the ripple of both sides
cw_vtrip vtrip vss 5f $ wire estimate

* coupling, about 2.5 ns
xcp inp xp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, eight times the gate
xcn inn xn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, eight times the gate
xrp vtrip xp vss sky130_fd_pr__res_high_po w=0.35 l=19.15 ; about 20 kohm
xrn vtrip xn vss sky130_fd_pr__res_high_po w=0.35 l=19.15 ; about 20 kohm
cw_xp xp vss 3f $ wire estimate
cw_xn xn vss 3f $ wire estimate

* gain stages
xg1p xp yp vdd vss pi_inverter wn=0.5 wp=1.5 ; p three times n, trip near mid-supply
xg1n xn yn vdd vss pi_inverter wn=0.5 wp=1.5 ; p three times n, trip near mid-supply
xg2p yp wp vdd vss pi_inverter wn=0.5 wp=1.4 ; light load on the first stage
xg2n yn wn vdd vss pi_inverter wn=0.5 wp=1.4 ; light load on the first stage
xg3p wp zp vdd vss pi_inverter wn=1 wp=2.7 ; drives the output driver
xg3n wn zn vdd vss pi_inverter wn=1 wp=2.7 ; drives the output driver
cw_yp yp vss 3f $ wire estimate
cw_yn yn vss 3f $ wire estimate
cw_wp wp vss 3f $ wire estimate
cw_wn wn vss 3f $ wire estimate
cw_zp zp vss 3f $ wire estimate
cw_zn zn vss 3f $ wire estimate

* output drivers and their cross-coupled pair
xdrv zn out vdd vss pi_inverter wn=3.4 wp=7.4 ; slicer, demux and divider clocks, 30 fF of wire
xdrvb zp outb vdd vss pi_inverter wn=3.4 wp=7.4 ; slicer, demux and divider clocks, 30 fF of wire
xk out outb vdd vss pi_inverter wn=1 wp=2.5 ; a third of the driver
xkb outb out vdd vss pi_inverter wn=1 wp=2.5 ; a third of the driver
.ends pi_cmos

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb nbias vdd vss

* clocks back to true polarity, one set a mixer so that a sign change stays
* inside its own mixer
xi ia ic vdd vss pi_inverter wn=0.5 wp=1 ; two transmission gates and a buffer gate
xib iab ibc vdd vss pi_inverter wn=0.5 wp=1 ; two transmission gates and a buffer gate
xq qa qc vdd vss pi_inverter wn=0.5 wp=1 ; two transmission gates and a buffer gate
xqb qab qbc vdd vss pi_inverter wn=0.5 wp=1 ; two transmission gates and a buffer gate
cw_ic ic vss 5f $ wire estimate
cw_ibc ibc vss 5f $ wire estimate
cw_qc qc vss 5f $ wire estimate
cw_qbc qbc vss 5f $ wire estimate

* axis signs and buffers
xsi ic ibc si is isb vdd vss pi_sign
xsq qc qbc sq qs qsb vdd vss pi_sign
xbi is isb ip in nbias vdd vss pi_buffer
xbq qs qsb qp qn nbias vdd vss pi_buffer
cw_is is vss 3f $ wire estimate
cw_isb isb vss 3f $ wire estimate
cw_qs qs vss 3f $ wire estimate
cw_qsb qsb vss 3f $ wire estimate
cw_ip ip vss 20f $ wire estimate
cw_in in vss 20f $ wire estimate
cw_qp qp vss 20f $ wire estimate
cw_qn qn vss 20f $ wire estimate

* units
* The weights are symmetric because the decode reverses the unit order
* every other quadrant. The end units are heavier because the rounded clocks
* move the phase least per unit of current near an axis.
xu0 ip in qp qn outp outn t0 nbias vdd vss pi_unit w=12.54
xu1 ip in qp qn outp outn t1 nbias vdd vss pi_unit w=10.38
xu2 ip in qp qn outp outn t2 nbias vdd vss pi_unit w=8.7
xu3 ip in qp qn outp outn t3 nbias vdd vss pi_unit w=7.52
xu4 ip in qp qn outp outn t4 nbias vdd vss pi_unit w=6.74
xu5 ip in qp qn outp outn t5 nbias vdd vss pi_unit w=6.24
xu6 ip in qp qn outp outn t6 nbias vdd vss pi_unit w=5.94
xu7 ip in qp qn outp outn t7 nbias vdd vss pi_unit w=5.9
xu8 ip in qp qn outp outn t8 nbias vdd vss pi_unit w=5.9
xu9 ip in qp qn outp outn t9 nbias vdd vss pi_unit w=5.94
xu10 ip in qp qn outp outn t10 nbias vdd vss pi_unit w=6.24
xu11 ip in qp qn outp outn t11 nbias vdd vss pi_unit w=6.74
xu12 ip in qp qn outp outn t12 nbias vdd vss pi_unit w=7.52
xu13 ip in qp qn outp outn t13 nbias vdd vss pi_unit w=8.7
xu14 ip in qp qn outp outn t14 nbias vdd vss pi_unit w=10.38
xu15 ip in qp qn outp outn t15 nbias vdd vss pi_unit w=12.54

* summing loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1 l=2.68 ; about 1.25 kohm
xrln vdd outn vss sky130_fd_pr__res_high_po w=1 l=2.68 ; about 1.25 kohm
cw_outp outp vss 20f $ wire estimate
cw_outn outn vss 20f $ wire estimate

* Two limiting stages: with one, the converter's delay followed the mixer's
* amplitude and slope by up to 20 ps across a quadrant.
xlim outp outn mp mn nbias vdd vss pi_limit
xlim2 mp mn lp ln nbias vdd vss pi_limit
cw_mp mp vss 5f $ wire estimate
cw_mn mn vss 5f $ wire estimate
cw_lp lp vss 5f $ wire estimate
cw_ln ln vss 5f $ wire estimate
xcmos lp ln clk clkb vdd vss pi_cmos
.ends pi_mixer

.subckt pi i ib q qb ibias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd vss

* bias diode, four copies of the unit tail device, 25 uA each
xbias0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit tail device
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit tail device
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit tail device
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit tail device
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; code-change kicks through the tail gates
cw_ibias ibias vss 20f $ wire estimate

xfront i ib q qb ia iab qa qab vdd vss pi_front

xdata ia iab qa qab dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ clk_d clk_db ibias vdd vss pi_mixer
xedge ia iab qa qab et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_e clk_eb ibias vdd vss pi_mixer
.ends pi
