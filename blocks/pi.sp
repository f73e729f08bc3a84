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

* The shaper resistors are high_po, sized to the earlier xhigh_po values at
* tt. The xhigh_po model's body resistance turns negative at a few tens of
* volts, and from a singular start the lane's operating point once settled
* with 65 V across one of them and held that state through the transient.
xr mux out vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xrb muxb outb vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xrup vdd out vss sky130_fd_pr__res_high_po w=0.35 l=34.4
xrupb vdd outb vss sky130_fd_pr__res_high_po w=0.35 l=34.4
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
* two outputs complementary. The rising edge of each output takes the old
* path. Its falling edge passes a stage whose pull-up is starved by that
* output's duty loop, so the loop moves only falling edges and leaves the
* phase table alone.
.subckt pi_cmos inp inn out outb vref nbias vdd vss
xcp inp xp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn inn xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrp xp yp vss sky130_fd_pr__res_high_po w=0.35 l=28.5 ; about 30 kohm, as the earlier xhigh_po
xrn xn yn vss sky130_fd_pr__res_high_po w=0.35 l=28.5 ; about 30 kohm, as the earlier xhigh_po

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

* buffers
xhn hn zn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the old driver's gate load on zn
xhp hn zn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the old driver's gate load on zn
xhbn hp zp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the old driver's gate load on zp
xhbp hp zp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the old driver's gate load on zp
cw_hn hn vss 5f $ wire estimate
cw_hp hp vss 5f $ wire estimate

* falling-edge trim
xe wn hn ctl vdd vss pi_fall
xeb wp hp ctlb vdd vss pi_fall
cw_wn wn vss 5f $ wire estimate
cw_wp wp vss 5f $ wire estimate

* output drivers, sized for a slicer, a demux and the divider
xo_n out wn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_p out wn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; rise tail close to the fall's
xob_n outb wp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob_p outb wp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; rise tail close to the fall's

* duty loops
xloop out vref ctl nbias vdd vss pi_duty
xloopb outb vref ctlb nbias vdd vss pi_duty
cw_ctl ctl vss 5f $ wire estimate
cw_ctlb ctlb vss 5f $ wire estimate
.ends pi_cmos

* Inverter whose rising output is delayed by ctl: a higher ctl starves the
* pull-up branch and delays the driven clock's falling edge
.subckt pi_fall out in ctl vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; sets the rising edge of the clock
xf out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the slowest fall
xp out in s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the fastest fall
xs s ctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the fastest fall
.ends pi_fall

* Duty loop of one output: its average against vref, integrated on ctl, which
* falls when the output's duty is high
.subckt pi_duty clk vref ctl nbias vdd vss

* average, two poles of about 0.5 ns
xra clk a1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xca1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xca1h a1 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrb a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xca2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xca2h a2 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
cw_a1 a1 vss 2f $ wire estimate
cw_a2 a2 vss 2f $ wire estimate

* integrator
* The tail is kept at about 6 uA so that the first nanoseconds, when the
* receiver and the coupling caps are still settling, wind ctl up by only a
* fraction of its range. The pair runs in weak inversion for the most gain
* at that current.
xm1 x vref s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for headroom at ss
xm2 ctl a2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for headroom at ss
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, for a small offset
xm4 ctl x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, for a small offset
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of a unit tail
xcl ctl vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xclh ctl vdd sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* clamp
* The operating point often finds the cross-coupled pair resolved, so the
* output sits at a rail and the integrator at vdd. The pfet holds ctl to
* about one threshold above ground, which keeps the first recovery short.
xclamp vss vss ctl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_duty

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb vref nbias vdd vss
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

xcmos outp outn clk clkb vref nbias vdd vss pi_cmos
.ends pi_mixer

.subckt pi i ib q qb ibias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd vss

* bias diode, four unit tails
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_ibias ibias vss 20f $ wire estimate

* duty loop reference
* It sits 0.5 % below mid-supply. The slicer's clocked tail loads the upper
* part of every clock edge more than the lower part, so each output's average
* reads 0.6 to 0.9 % below its duty at the 50 % crossing.
xrvh vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=50
xrvl vref vss vss sky130_fd_pr__res_high_po w=0.35 l=49
xcvh vref vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvl vref vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
cw_vref vref vss 20f $ wire estimate

xinput i ib q qb ia iab qa qab vdd vss pi_input
cw_ia ia vss 20f $ wire estimate
cw_iab iab vss 20f $ wire estimate
cw_qa qa vss 20f $ wire estimate
cw_qab qab vss 20f $ wire estimate

xdata ia iab qa qab dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ clk_d clk_db vref ibias vdd vss pi_mixer
xedge ia iab qa qab et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_e clk_eb vref ibias vdd vss pi_mixer
.ends pi
