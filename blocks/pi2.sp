* Phase interpolator, second version: two current-mode mixers (data and edge) on a shared clock input stage

* Clock input stage, the whole load on i, ib, q and qb
* Kept flat so that a dummy copy can take a multiplier. The first inverters
* are the load that the clock receiver was sized for.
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

* Input shaping, one per axis of each mixer
* The dividers set the pair gates' common mode near 0.75 vdd and pass about a
* sixth of the clock swing. The MIM capacitor, several times the gate and
* wire load, sets a time constant near 0.7 ns, which rounds the clocks while
* the shaped nodes still settle within a few ns of the clocks starting.
.subckt pi_shaper a ab out outb vdd vss
xr a out vss sky130_fd_pr__res_high_po w=0.35 l=17
xrb ab outb vss sky130_fd_pr__res_high_po w=0.35 l=17
xrup vdd out vss sky130_fd_pr__res_high_po w=0.35 l=3.1
xrupb vdd outb vss sky130_fd_pr__res_high_po w=0.35 l=3.1
xrdn out vss vss sky130_fd_pr__res_high_po w=0.35 l=15.2
xrdnb outb vss vss sky130_fd_pr__res_high_po w=0.35 l=15.2
xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb outb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pi_shaper

* Axis sign select, after the shaping
* The shaped clocks run on when an axis changes sign, and only the pair gates
* are recharged. The charge that they trade kicks the shaped nets by a few mV,
* so each mixer has its own shapers and the kick never reaches the other one.
.subckt pi_select a ab sel out outb vdd vss
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* straight when sel is low
xt_straight a out selb sel vdd vss pi_tgate
xt_straightb ab outb selb sel vdd vss pi_tgate

* swapped when sel is high
xt_swap ab out sel selb vdd vss pi_tgate
xt_swapb a outb sel selb vdd vss pi_tgate
.ends pi_select

* Mixer unit: both pairs always biased, t steers their drain currents
* The I pair's drains reach the summing nodes when t is low and the Q pair's
* when t is high. The other pair's drains go to vdd, so the gate load on the
* shaped clocks does not depend on the code. Each tail is a number of eighths
* of 25 uA, larger for the units that move near a quadrant boundary, because
* the rounded clocks move the phase less per unit of current there.
.subckt pi_unit ip in qp qn outp outn t nbias vdd vss eighths=8
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tails
xtail_i taili nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={eighths}
xtail_q tailq nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={eighths}

* axis pairs
xip dip ip taili vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin din in taili vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp dqp qp tailq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqn dqn qn tailq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode switches to the summing nodes
xs_ip outn tb dip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_in outp tb din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_qp outn t dqp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_qn outp t dqn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode switches to the dump
xd_ip vdd t dip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_in vdd t din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_qp vdd tb dqp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_qn vdd tb dqn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_unit

* Limiting stage, DC-coupled to the summing nodes
.subckt pi_limit inp inn outp outn nbias vdd vss
xl_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xl_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xl_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xr_p vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr_n vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
.ends pi_limit

* Differential to single-ended stage, out low when inp is high
* Each side's current is mirrored to the output, one side as pull-up and the
* other as pull-down, so the output swings rail to rail about mid-supply.
.subckt pi_dse inp inn out nbias vdd vss
xm1 x inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 y inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 y y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 z x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 out y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 z z vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 out z vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
.ends pi_dse

* CML to CMOS: three limiting stages, one single-ended stage for each output,
* and inverters. Each output's falling edge passes a stage whose pull-up is
* starved by that output's duty loop, so the loop moves the falling edges and
* the rising edges that the phase table holds stay put.
.subckt pi_cmos inp inn out outb vref nbias vdd vss
xlim1 inp inn mp mn nbias vdd vss pi_limit
xlim2 mp mn kp kn nbias vdd vss pi_limit
xlim3 kp kn lp ln nbias vdd vss pi_limit
xdse lp ln zn nbias vdd vss pi_dse
xdseb ln lp zp nbias vdd vss pi_dse

* buffers
xhn hn zn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp hn zn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhbn hp zp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhbp hp zp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling-edge trim
xe wn hn ctl vdd vss pi_fall
xeb wp hp ctlb vdd vss pi_fall

* output drivers, sized for a slicer, a demux and the divider
xo_n out wn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_p out wn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xob_n outb wp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob_p outb wp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* duty loops
xloop out vref ctl nbias vdd vss pi_duty
xloopb outb vref ctlb nbias vdd vss pi_duty
.ends pi_cmos

* Inverter whose rising output is delayed by ctl: a higher ctl starves the
* pull-up branch and delays the driven clock's falling edge
* The pull-down is wide because the starved branch still conducts while it
* pulls down, and a narrow one let ctl move the clock's rising edge too.
.subckt pi_fall out in ctl vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs s ctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* integrator
* The tail is one unit (about 24 uA), so the loop settles within a few ns
* once the clocks run. The DC-coupled converter gives valid edges from the
* first cycle, so there is no settling converter for it to wind up against.
xm1 x vref s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 ctl a2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=0.52 ; the shortest bar Magic draws clean
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=0.52 ; the shortest bar Magic draws clean
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 ctl x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ctl vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xclh ctl vdd sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* clamp, caps ctl near one threshold above ground
xclamp vss vss ctl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_duty

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb vref nbias vdd vss
xshape_i ia iab sia siab vdd vss pi_shaper
xshape_q qa qab sqa sqab vdd vss pi_shaper
xselect_i sia siab si ip in vdd vss pi_select
xselect_q sqa sqab sq qp qn vdd vss pi_select

xu0 ip in qp qn outp outn t0 nbias vdd vss pi_unit eighths=11
xu1 ip in qp qn outp outn t1 nbias vdd vss pi_unit eighths=9
xu2 ip in qp qn outp outn t2 nbias vdd vss pi_unit eighths=8
xu3 ip in qp qn outp outn t3 nbias vdd vss pi_unit eighths=8
xu4 ip in qp qn outp outn t4 nbias vdd vss pi_unit eighths=7
xu5 ip in qp qn outp outn t5 nbias vdd vss pi_unit eighths=7
xu6 ip in qp qn outp outn t6 nbias vdd vss pi_unit eighths=7
xu7 ip in qp qn outp outn t7 nbias vdd vss pi_unit eighths=7
xu8 ip in qp qn outp outn t8 nbias vdd vss pi_unit eighths=7
xu9 ip in qp qn outp outn t9 nbias vdd vss pi_unit eighths=7
xu10 ip in qp qn outp outn t10 nbias vdd vss pi_unit eighths=7
xu11 ip in qp qn outp outn t11 nbias vdd vss pi_unit eighths=7
xu12 ip in qp qn outp outn t12 nbias vdd vss pi_unit eighths=8
xu13 ip in qp qn outp outn t13 nbias vdd vss pi_unit eighths=8
xu14 ip in qp qn outp outn t14 nbias vdd vss pi_unit eighths=9
xu15 ip in qp qn outp outn t15 nbias vdd vss pi_unit eighths=11

* summing loads, about 1 kohm for 0.4 V from sixteen units
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.1

xcmos outp outn clk clkb vref nbias vdd vss pi_cmos
.ends pi_mixer

.subckt pi i ib q qb ibias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd vss

* bias diode, 32 eighths of a unit tail
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* duty loop reference
* It sits 1.2 % below mid-supply, because each output's average reads about
* 1 % below its duty at the 50 % crossing. With it at 1 %, clk_d's cycles in
* the lane ran from 49.37 to 50.58 % at tt and up to 51.13 % at ss, so it
* moved to the middle of the two. The slicer's clocked tail loads the upper
* part of every clock edge more than the lower part.
xrvh vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=50.7
xrvl vref vss vss sky130_fd_pr__res_high_po w=0.35 l=48.3
xcvh vref vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcvl vref vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

xinput i ib q qb ia iab qa qab vdd vss pi_input

xdata ia iab qa qab dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ clk_d clk_db vref ibias vdd vss pi_mixer
xedge ia iab qa qab et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_e clk_eb vref ibias vdd vss pi_mixer
.ends pi
