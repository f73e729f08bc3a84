* PI bench from rest behind the clock receivers; each segment adds its code schedule

* The sources swing +-swing about mid-supply, 550 mV peak to peak at the pad
.param swing=0.55
.param vlo={vdd/2-swing} vhi={vdd/2+swing}

* supplies, ramped from rest while the clocks already run
vsup vdd 0 pwl(0 0 1n {vdd})
vrx vddrx 0 pwl(0 0 1n {vdd})
vpi vdd_pi 0 pwl(0 0 1n {vdd})

* The bias ramps with the supplies and is drawn from the PI's own supply, so
* power_mw counts it.
ibias vdd_pi bias pwl(0 0 1n 100u)

* supply level for the code pins, read before the ramp
vlevel level 0 {vdd}
rlevel level 0 1meg

* far-end drivers, Q a quarter period after I
vsrc_i src_i 0 pulse({vlo} {vhi} 0.2n 50p 50p 450p 1n)
vsrc_q src_q 0 pulse({vlo} {vhi} 0.45n 50p 50p 450p 1n)
rsrc_i src_i pad_i 50
rsrc_q src_q pad_q 50

* pads, terminations at code 32 and receivers
xpad_i pad_i vdd 0 pad_esd
xpad_q pad_q vdd 0 pad_esd
xterm_i pad_i 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 rx_term
xterm_q pad_q 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 rx_term
xrx_i pad_i i ib vddrx 0 clk_rx
xrx_q pad_q q qb vddrx 0 clk_rx

* the other fifteen wires' PI inputs, on the clock supply as in the lane, and the
* distribution wire
xdummy i ib q qb vddrx 0 pi_dummy_input m=15
cw_i i 0 150f
cw_ib ib 0 150f
cw_q q 0 150f
cw_qb qb 0 150f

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

* Code pins. Every segment's deck holds this netlist unchanged and sets the
* pins' PWL from its control section, so that a mismatch sample draws the
* same values for the same devices in every segment.
vdt0 dt0 0 0
vdt1 dt1 0 0
vdt2 dt2 0 0
vdt3 dt3 0 0
vdt4 dt4 0 0
vdt5 dt5 0 0
vdt6 dt6 0 0
vdt7 dt7 0 0
vdt8 dt8 0 0
vdt9 dt9 0 0
vdt10 dt10 0 0
vdt11 dt11 0 0
vdt12 dt12 0 0
vdt13 dt13 0 0
vdt14 dt14 0 0
vdt15 dt15 0 0
vdsi dsi 0 0
vdsq dsq 0 0
vet0 et0 0 0
vet1 et1 0 0
vet2 et2 0 0
vet3 et3 0 0
vet4 et4 0 0
vet5 et5 0 0
vet6 et6 0 0
vet7 et7 0 0
vet8 et8 0 0
vet9 et9 0 0
vet10 et10 0 0
vet11 et11 0 0
vet12 et12 0 0
vet13 et13 0 0
vet14 et14 0 0
vet15 et15 0 0
vesi esi 0 0
vesq esq 0 0

xpi i ib q qb bias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_d clk_db clk_e clk_eb vdd_pi 0 pi

* next stages and the clock wires
xslicer_d clk_d vdd 0 pi_next_slicer
xslicer_db clk_db vdd 0 pi_next_slicer
xslicer_e clk_e vdd 0 pi_next_slicer
xslicer_eb clk_eb vdd 0 pi_next_slicer
xdemux_d clk_d vdd 0 pi_next_demux
xdemux_db clk_db vdd 0 pi_next_demux
xdemux_e clk_e vdd 0 pi_next_demux
xdemux_eb clk_eb vdd 0 pi_next_demux
xdivider clk_d vdd 0 pi_next_divider
cw_clk_d clk_d 0 30f
cw_clk_db clk_db 0 30f
cw_clk_e clk_e 0 30f
cw_clk_eb clk_eb 0 30f

* Copies of the devices that each clock drives in the slicer, the demux and
* the divider (a test holds them equal to the blocks). The slicer's tail drain
* is tied to vss, where the pair pulls it while the clock is high, and its
* precharge drains to vdd, where they sit while the clock is low, so every
* device has its channel in the state that the clock edge finds it in.
.subckt pi_next_slicer clk vdd vss
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrop vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xron vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrmp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrmn vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pi_next_slicer

* The inverters' outputs keep only their wire, so they swing rail to rail as
* in the blocks and the clock still carries their Miller charge.
.subckt pi_next_demux clk vdd vss
xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ckn ckn vss 4f
.ends pi_next_demux

.subckt pi_next_divider clk vdd vss
xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_next_divider

.options klu

.end
