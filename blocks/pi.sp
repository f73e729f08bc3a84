* Phase interpolator: two current-mode mixers (data and edge) on a shared clock input stage

* Clock input stage, the whole load on i, ib, q and qb
* Kept flat so that a dummy copy can take a multiplier.
.subckt pi_input i ib q qb ia iab qa qab vdd vss
xn1_i i_n i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_i i_n i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_i ia i_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_i ia i_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xn1_ib ib_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_ib ib_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_ib iab ib_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_ib iab ib_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xn1_q q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_q q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_q qa q_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_q qa q_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xn1_qb qb_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_qb qb_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_qb qab qb_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_qb qab qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pi_input

.subckt pi_tgate a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pi_tgate

* Axis sign select and input shaping
* Each divider to vdd lifts the pair gates to about 0.7 vdd, so the tails keep
* headroom, and with the gate load it slows the edges so that each pair's
* current ramps over a good part of a quarter period.
.subckt pi_shaper a ab sel out outb vdd vss
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* straight when sel is low
xt_straight a mux selb sel vdd vss pi_tgate
xt_straightb ab muxb selb sel vdd vss pi_tgate

* swapped when sel is high
xt_swap ab mux sel selb vdd vss pi_tgate
xt_swapb a muxb sel selb vdd vss pi_tgate

xr mux out vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.2
xrb muxb outb vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.2
xrup vdd out vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.8
xrupb vdd outb vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.8
.ends pi_shaper

* Mixer unit: 25 uA steered to the I pair (t low) or the Q pair (t high)
.subckt pi_unit ip in qp qn outp outn t nbias vdd vss
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail, a quarter of the bias diode
* Plain mirror at L = 0.5. A cascode was not tried.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* axis steering
xsi taili tb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq tailq t tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull the idle axis tail to vdd. Left floating, it follows the gates and
* its pair leaks a little of that axis, whose sign flips at every quadrant
* boundary and kinks the phase there.
xpui taili tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuq tailq t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* axis pairs
xip outn ip taili vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin outp in taili vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp outn qp tailq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn outp qn tailq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_unit

* CML to CMOS: AC-coupled self-biased inverters, cross-coupled to hold the
* two outputs complementary
.subckt pi_cmos inp inn out outb vdd vss
xcp inp xp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn inn xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrp xp yp vss sky130_fd_pr__res_xhigh_po w=0.35 l=4
xrn xn yn vss sky130_fd_pr__res_xhigh_po w=0.35 l=4

* first gain stage
xp1n yp xp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1p yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1n yn xn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1p yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xp2n zp yp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2p zp yp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2n zn yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2p zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak cross-coupling
xxpn zn zp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxpp zn zp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxnn zp zn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxnp zp zn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output drivers, sized for a slicer, a demux and the divider
xo_n out zn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_p out zn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob_n outb zp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob_p outb zp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pi_cmos

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb nbias vdd vss
xshape_i ia iab si ip in vdd vss pi_shaper
xshape_q qa qab sq qp qn vdd vss pi_shaper
cw_ip ip vss 10f $ wire estimate
cw_in in vss 10f $ wire estimate
cw_qp qp vss 10f $ wire estimate
cw_qn qn vss 10f $ wire estimate

xu0 ip in qp qn outp outn t0 nbias vdd vss pi_unit
xu1 ip in qp qn outp outn t1 nbias vdd vss pi_unit
xu2 ip in qp qn outp outn t2 nbias vdd vss pi_unit
xu3 ip in qp qn outp outn t3 nbias vdd vss pi_unit
xu4 ip in qp qn outp outn t4 nbias vdd vss pi_unit
xu5 ip in qp qn outp outn t5 nbias vdd vss pi_unit
xu6 ip in qp qn outp outn t6 nbias vdd vss pi_unit
xu7 ip in qp qn outp outn t7 nbias vdd vss pi_unit
xu8 ip in qp qn outp outn t8 nbias vdd vss pi_unit
xu9 ip in qp qn outp outn t9 nbias vdd vss pi_unit
xu10 ip in qp qn outp outn t10 nbias vdd vss pi_unit
xu11 ip in qp qn outp outn t11 nbias vdd vss pi_unit
xu12 ip in qp qn outp outn t12 nbias vdd vss pi_unit
xu13 ip in qp qn outp outn t13 nbias vdd vss pi_unit
xu14 ip in qp qn outp outn t14 nbias vdd vss pi_unit
xu15 ip in qp qn outp outn t15 nbias vdd vss pi_unit

* summing loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1 l=5
xrln vdd outn vss sky130_fd_pr__res_high_po w=1 l=5
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate

xcmos outp outn clk clkb vdd vss pi_cmos
.ends pi_mixer

.subckt pi i ib q qb ibias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd vss

* bias diode, four unit tails
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_ibias ibias vss 20f $ wire estimate

xinput i ib q qb ia iab qa qab vdd vss pi_input
cw_ia ia vss 20f $ wire estimate
cw_iab iab vss 20f $ wire estimate
cw_qa qa vss 20f $ wire estimate
cw_qab qab vss 20f $ wire estimate

xdata ia iab qa qab dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ clk_d clk_db ibias vdd vss pi_mixer
xedge ia iab qa qab et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_e clk_eb ibias vdd vss pi_mixer
.ends pi
