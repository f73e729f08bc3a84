* Phase interpolator, second version: two current-mode mixers (data and edge) on a shared clock input stage

* Clock input stage, the whole load on i, ib, q and qb
* Kept flat so that a dummy copy can take a multiplier. The first inverters
* are the load that the clock receiver was sized for; the second drive the
* two mixers' shaper resistors (about 1.1 kohm together) with little droop.
.subckt pi_input i ib q qb ia iab qa qab vdd vss
xn1_i i_n i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_i i_n i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_i ia i_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_i ia i_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xn1_ib ib_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_ib ib_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_ib iab ib_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_ib iab ib_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xn1_q q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_q q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_q qa q_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_q qa q_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xn1_qb qb_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_qb qb_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_qb qab qb_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_qb qab qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends pi_input

* Input shaping, one per axis of each mixer
* The dividers set the pair gates' common mode near 0.75 vdd and pass about
* three tenths of the clock swing. The MIM capacitor (0.8 pF), several times
* the gate and wire load, sets a time constant near 0.6 ns, which rounds the
* clocks while the shaped nodes still settle within a few ns of the clocks
* starting. The divider's resistance is low (about 0.66 kohm seen from the
* node) and its capacitor large, because the code wires that cross the shaped
* nets kick them by their coupling over this capacitance: at 2.7 kohm, 0.2 pF
* and a sixth of the swing, a code change kicked one shaped net by more than
* half its swing and the PI lost an edge.
.subckt pi_shaper a ab out outb vdd vss
xr a out vss sky130_fd_pr__res_high_po w=0.69 l=3.56
xrb ab outb vss sky130_fd_pr__res_high_po w=0.69 l=3.56
xrup vdd out vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrupb vdd outb vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrdn out vss vss sky130_fd_pr__res_high_po w=0.69 l=12.6
xrdnb outb vss vss sky130_fd_pr__res_high_po w=0.69 l=12.6
xc out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb outb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends pi_shaper

* Axis sign, on the axis's summed drain currents
* Every unit's pair of one axis hands its current to that axis's bus, bp and
* bn, and this cell crosses the bus onto the summing nodes or passes it
* straight. The shaped clocks are never switched, so the pair gates hang on the
* shapers' own nodes, where their wire load only adds to the shaping capacitor,
* and an axis changes sign only at a quadrant boundary, where all its units
* dump their current and the bus carries none. The switches are cascodes that
* carry up to sixteen units' current and the standing current (about 0.5 mA);
* 16 um wide, so that the bus sits high and the units' own switches and pairs
* keep their headroom.
.subckt pi_sign bp bn sel outp outn nbias vdd vss
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* straight when sel is low
xs_p outp selb bp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xs_n outn selb bn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* crossed when sel is high
xc_p outn sel bp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xc_n outp sel bn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* standing currents, two units' worth on each bus, so that the switches keep
* their bandwidth when few units are on the axis: with none, the bus's pole
* fell with the axis's current and the last units of each quadrant moved the
* phase by under 1 ps
xbleed_p bp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xbleed_n bn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
.ends pi_sign


* Mixer unit: both pairs always biased, t steers their drain currents
* The I pair's drains reach the I bus when t is low and the Q pair's the Q
* bus when t is high. The other pair's drains go to vdd, so the gate load on the
* shaped clocks does not depend on the code. Each tail is a number of eighths
* of 25 uA, larger for the units that move near a quadrant boundary, because
* the rounded clocks move the phase less per unit of current there.
.subckt pi_unit ip in qp qn ibp ibn qbp qbn t nbias vdd vss eighths=8
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tails
xtail_i taili nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={eighths}
xtail_q tailq nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={eighths}

* axis pairs, 1 um wide: at 0.5 um the conducting pair, its drain behind two
* switches, fell 31 mV short of saturation at ss 125 C
xip dip ip taili vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin din in taili vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp dqp qp tailq vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn dqn qn tailq vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode switches to the axis buses, 2 um wide because their drop comes off
* the pairs' headroom
xs_ip ibn tb dip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_in ibp tb din vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_qp qbn t dqp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_qn qbp t dqn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* other as pull-down, so the output swings rail to rail about mid-supply. The
* mirrors give twice the side's current, because the output node carries the
* buffer's gates and its wire: at one to one a drawn wire slowed its edges to
* most of a half period.
.subckt pi_dse inp inn out nbias vdd vss
xm1 x inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 y inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 y y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 z x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 out y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xm7 z z vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 out z vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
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

* buffers, n 3 um and p 1.5 um so that every output starts below 50 % duty and
* its one-sided trim can bring it up; at n 2 um and p 2 um clk_d and clk_e
* started above 50 % with the 1 um pairs
xhn hn zn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhp hn zn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhbn hp zp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhbp hp zp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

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

* average, two poles of about 0.3 ns (with the drawn wire), well above the
* loop's crossover
xra clk a1 vss sky130_fd_pr__res_high_po w=0.35 l=5
xca1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xca1h a1 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrb a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=5
xca2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xca2h a2 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* integrator
* A half-unit tail (about 12 uA) with 4 kohm of degeneration and 2 x 40 fF on
* ctl keep the crossover low, and the small mirror devices keep the mirror's
* pole far above it: with a 24 uA tail, 0.5 kohm and 4 um by 1 um mirror
* devices the loops rang from code to code on the drawn load. The loop
* settles in about 40 ns from rest at tt. The DC-coupled converter gives valid
* edges from the first cycle, so there is no settling converter for it to
* wind up against.
xm1 x vref s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 ctl a2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=4
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=4
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 ctl x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl ctl vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xclh ctl vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* clamp, caps ctl near one threshold above ground
xclamp vss vss ctl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_duty

.subckt pi_mixer ia iab qa qab t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq clk clkb vref nbias vdd vss
xshape_i ia iab ip in vdd vss pi_shaper
xshape_q qa qab qp qn vdd vss pi_shaper
xsign_i ibp ibn si outp outn nbias vdd vss pi_sign
xsign_q qbp qbn sq outp outn nbias vdd vss pi_sign

xu0 ip in qp qn ibp ibn qbp qbn t0 nbias vdd vss pi_unit eighths=11
xu1 ip in qp qn ibp ibn qbp qbn t1 nbias vdd vss pi_unit eighths=9
xu2 ip in qp qn ibp ibn qbp qbn t2 nbias vdd vss pi_unit eighths=8
xu3 ip in qp qn ibp ibn qbp qbn t3 nbias vdd vss pi_unit eighths=8
xu4 ip in qp qn ibp ibn qbp qbn t4 nbias vdd vss pi_unit eighths=7
xu5 ip in qp qn ibp ibn qbp qbn t5 nbias vdd vss pi_unit eighths=7
xu6 ip in qp qn ibp ibn qbp qbn t6 nbias vdd vss pi_unit eighths=7
xu7 ip in qp qn ibp ibn qbp qbn t7 nbias vdd vss pi_unit eighths=7
xu8 ip in qp qn ibp ibn qbp qbn t8 nbias vdd vss pi_unit eighths=7
xu9 ip in qp qn ibp ibn qbp qbn t9 nbias vdd vss pi_unit eighths=7
xu10 ip in qp qn ibp ibn qbp qbn t10 nbias vdd vss pi_unit eighths=7
xu11 ip in qp qn ibp ibn qbp qbn t11 nbias vdd vss pi_unit eighths=7
xu12 ip in qp qn ibp ibn qbp qbn t12 nbias vdd vss pi_unit eighths=8
xu13 ip in qp qn ibp ibn qbp qbn t13 nbias vdd vss pi_unit eighths=8
xu14 ip in qp qn ibp ibn qbp qbn t14 nbias vdd vss pi_unit eighths=9
xu15 ip in qp qn ibp ibn qbp qbn t15 nbias vdd vss pi_unit eighths=11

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
