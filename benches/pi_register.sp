* Code register into one PI code pin: the kit's flip-flop, the code wire and the pin's gate load

* a clock and a code bit that changes between its edges, both with 100 ps
* edges as from the clock tree's last buffer
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
vcode code 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)

* The library's strongest flop, as the logic's flow sizes a register that
* drives a port with this wire's load
xregister clk code 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_4
xwire q pin pi_code_wire
xpin pin vdd 0 pi_code_pin

* The code wires run from the logic's output registers, at the edge of the
* logic, to the PIs beside the pads, a few hundred micrometres. We take 400 um
* of met1 at the OpenROAD flow's correlated sky130hd figures (0.172 fF and
* 0.893 ohm a micrometre), 69 fF and 357 ohm in four sections.
.subckt pi_code_wire a b
r1 a w1 89.3
c1 w1 0 17.2f
r2 w1 w2 89.3
c2 w2 0 17.2f
r3 w2 w3 89.3
c3 w3 0 17.2f
r4 w3 b 89.3
c4 b 0 17.2f
.ends pi_code_wire

* The gate load of one thermometer pin in the PI: the unit's t inverter and
* the four switches that t gates, with the four that the inverter's output
* gates (a test holds them equal to pi_unit). The switches' drains and
* sources sit at the levels of the committed schematic at tt, the pair drains
* at about 0.58 vdd and the summing nodes at about 0.87 vdd, so that each
* channel forms where it does in the block.
.subckt pi_code_pin t vdd vss
xtn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs_ip sum tb pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs_in sum tb pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs_qp sum t pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs_qn sum t pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd_ip vdd t pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd_in vdd t pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd_qp vdd tb pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd_qn vdd tb pair vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
epair pair vss vdd vss 0.58
esum sum vss vdd vss 0.87
.ends pi_code_pin

.end
