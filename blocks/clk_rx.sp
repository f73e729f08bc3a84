* Forwarded-clock receiver with duty-cycle loop

.subckt clk_rx pad out outb vdd vss

* input coupling, about 100 fF against 15 fF of first-stage gate
xcin pad in sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-biased first stage
* About 34 kohm of feedback holds in at the stage's own trip point and settles
* the coupling cap within a few ns of power-up.
xfb in a vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xs1 in a vdd vss clk_rx_inv wn=1.5 wp=4

* second stage, its trip point trimmed by the duty loop
xs2 a b trim vdd vss clk_rx_trim wn=1.5 wp=4 wtn=2 wtp=5

* phase split, transmission gate matched to one inverter
xa b c1 vdd vss clk_rx_inv wn=2 wp=5
xtn b vdd d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp b vss d1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* weak cross-coupling aligns c1 and d1
xk1 c1 d1 vdd vss clk_rx_inv wn=0.5 wp=1.25
xk2 d1 c1 vdd vss clk_rx_inv wn=0.5 wp=1.25

* predrivers, fanout of three
xbc c1 c2 vdd vss clk_rx_inv wn=4 wp=10
xbd d1 d2 vdd vss clk_rx_inv wn=4 wp=10

* output drivers for about 400 fF each
* The p/n ratio of 2.2 centres the rise-fall imbalance between the ss and ff
* corners. It is not the ratio of equal drive.
xdo d2 out vdd vss clk_rx_inv wn=13 wp=29
xdb c2 outb vdd vss clk_rx_inv wn=13 wp=29

* output averages, 2 ns
* The caps are split between the rails so that so, sb and trim start near
* mid-supply at power-up and the loop only has a small error to remove.
xro out so vss sky130_fd_pr__res_xhigh_po_0p35 l=3
xco so vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoh so vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrb outb sb vss sky130_fd_pr__res_xhigh_po_0p35 l=3
xcb sb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcbh sb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* duty error amplifier and loop cap
xota so sb trim vdd vss clk_rx_ota
xct trim vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcth trim vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends clk_rx

.subckt clk_rx_inv in out vdd vss wn=1 wp=2.5
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_rx_inv

.subckt clk_rx_trim in out ctrl vdd vss wn=1 wp=2.5 wtn=1 wtp=2.5
* main inverter
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* trim legs, sized for about +-3 % of duty over the control range
xtn out in tn vss sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={wtn*0.29} as={wtn*0.29} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtns tn ctrl vss vss sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={wtn*0.29} as={wtn*0.29} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtp out in tp vdd sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={wtp*0.29} as={wtp*0.29} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xtps tp ctrl vdd vdd sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={wtp*0.29} as={wtp*0.29} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
.ends clk_rx_trim

.subckt clk_rx_ota inp inn out vdd vss
* lvt pair for headroom at ss, long for gain
xm1 x inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 out inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The averages still carry 1 GHz ripple of about 0.1 V, so the pair is
* degenerated to keep it linear and keep the ripple from moving its balance.
xrs1 s1 tail vss sky130_fd_pr__res_xhigh_po_0p35 l=3
xrs2 s2 tail vss sky130_fd_pr__res_xhigh_po_0p35 l=3
xrt tail vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1
.ends clk_rx_ota
