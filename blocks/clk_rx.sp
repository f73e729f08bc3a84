* Forwarded-clock receiver with a duty loop on each output

.subckt clk_rx pad out outb vdd vss

* input coupling, about 100 fF against 15 fF of first-stage gate
xcin pad in sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* first stage, biased from a shorted replica of itself
* The replica holds in at the stage's own trip point, so its output is
* symmetric at every corner. About 7 kohm settles the coupling cap within a
* few ns of power-up and costs only a few degrees at 1 GHz. Every resistor
* here is high_po, sized to the earlier xhigh_po value at tt, because the
* xhigh_po model turns negative at high voltage and can hold a spurious
* operating point.
xrep vb vb vdd vss clk_rx_inv wn=0.5 wp=1.335 m=2
xcrep vb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbias in vb vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xs1 in a vdd vss clk_rx_inv wn=0.5 wp=1.335 m=3
xs2 a b vdd vss clk_rx_inv wn=1 wp=2.67

* phase split, transmission gate matched to one inverter
xa b c1 vdd vss clk_rx_inv wn=1 wp=2.67
xtn b vdd d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp b vss d1 vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.15 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xk1 c1 d1 vdd vss clk_rx_inv wn=0.5 wp=1.335
xk2 d1 c1 vdd vss clk_rx_inv wn=0.5 wp=1.335

* predrivers, each trimmed by its own output's loop
xtc c1 c2 ctlb vdd vss clk_rx_trim wn=1 wp=2.67 wtn=2 wtp=5
xtd d1 d2 ctl vdd vss clk_rx_trim wn=1 wp=2.67 wtn=2 wtp=5
xk3 c2 d2 vdd vss clk_rx_inv wn=1.25 wp=3.34 ; keeps d2 the inverse of c2 at ss -40 C, where the two trims part
xk4 d2 c2 vdd vss clk_rx_inv wn=1.25 wp=3.34 ; keeps d2 the inverse of c2 at ss -40 C, where the two trims part

* output drivers for about 250 fF each
* The keepers on out and outb line up the two paths' mean delay. The loops
* then set each output's duty, which a single loop on out against outb
* cannot do because the drivers' rise and fall delays differ by corner.
xdo d2 out vdd vss clk_rx_inv wn=6 wp=16.8
xdb c2 outb vdd vss clk_rx_inv wn=6 wp=16.8
xk5 out outb vdd vss clk_rx_inv wn=1 wp=2.8 ; a sixth of the driver: at 1.5 um both duties sat low at ss -40 C
xk6 outb out vdd vss clk_rx_inv wn=1 wp=2.8 ; a sixth of the driver: at 1.5 um both duties sat low at ss -40 C

* mid-supply reference and loop bias
* Every cap of the reference, the averages and the loop nodes is split
* between the rails, so those nodes start near mid-supply at power-up.
xrh vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=35.9
xrl vref vss vss sky130_fd_pr__res_high_po w=0.35 l=35.9
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrefh vref vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=38.1
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output averages, two poles of about 0.4 ns
* Kept short on purpose: a slower average rang the loops and pushed start-up
* past 20 ns at ss. The ripple left is handled by the degenerated pair.
xra1 out oa1 vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xca1 oa1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xca3 oa1 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xra2 oa1 oa vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xca2 oa vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xca4 oa vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrb1 outb ob1 vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xcb1 ob1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcb5 ob1 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrb2 ob1 ob vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xcb3 ob vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcb4 ob vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* duty loops, one integrator per output
xotaa vref oa ctl nb vdd vss clk_rx_ota
xotab vref ob ctlb nb vdd vss clk_rx_ota
xcl1 ctl vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl2 ctl vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl3 ctlb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl4 ctlb vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends clk_rx

.subckt clk_rx_inv in out vdd vss wn=1 wp=2.5
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_rx_inv

.subckt clk_rx_trim in out ctrl vdd vss wn=1 wp=2.5 wtn=1 wtp=2.5
* main inverter
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* trim legs, about +-5 % of duty over the control range at tt
xtn out in tn vss sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={wtn*0.29} as={wtn*0.29} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtns tn ctrl vss vss sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={wtn*0.29} as={wtn*0.29} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtp out in tp vdd sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={wtp*0.29} as={wtp*0.29} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xtps tp ctrl vdd vdd sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={wtp*0.29} as={wtp*0.29} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
.ends clk_rx_trim

.subckt clk_rx_ota inp inn out nb vdd vss
* lvt pair for headroom at ss -40 C, degenerated against the average ripple
xm1 x inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 out inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=3.95
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=3.95
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, wide for a low saturation voltage
xm5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clk_rx_ota
