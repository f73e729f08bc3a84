* Divide-by-4 of clk_d, frame enable and clk250

.subckt rxdiv clk rstb frame clk250 vdd vss

* local clock
xckn ckn clk vdd vss rxdiv_inverter wn=1 wp=2 ; one gate load on clk_d
xckp ckp ckn vdd vss rxdiv_inverter wn=2 wp=4 ; three flops

* synchronous reset
* rstb is taken on clk_d edges, so it must stay low for at least two of them.
xrst rst rstb vdd vss rxdiv_inverter wn=0.65 wp=1 ; three gate loads

* twisted ring, states (count, half) 00 10 11 01
xnext1 next1 half rst vdd vss rxdiv_nor2
xnext2 next2 countb rst vdd vss rxdiv_nor2
xcount next1 ckp ckn count countb vdd vss rxdiv_dff
xhalf next2 ckp ckn half halfb vdd vss rxdiv_dff

* frame is high for the clk_d cycle that follows state 10
xnextf nextf countb half rst vdd vss rxdiv_nor3
xframe nextf ckp ckn framei frameib vdd vss rxdiv_dff

* outputs
* Both leave through the same buffer, so clk250 rises with frame.
xbf1 frameo1 framei vdd vss rxdiv_inverter wn=0.65 wp=1
xbf2 frame frameo1 vdd vss rxdiv_inverter wn=1.3 wp=2.6 ; wire to the clk_d demux
xbc1 clko1 half vdd vss rxdiv_inverter wn=0.65 wp=1
xbc2 clk250 clko1 vdd vss rxdiv_inverter wn=1.3 wp=2.6 ; wire to the logic clock

.ends rxdiv

* Static master-slave flop taking d on the rising edge of ck
.subckt rxdiv_dff d ck ckb q qb vdd vss

* master
xtmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; input gate
xtmp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; input gate
xmi mb m vdd vss rxdiv_inverter wn=0.65 wp=1 ; drives the transfer gate only
xmf m mb ck ckb vdd vss rxdiv_clocked_inverter

* slave
xtsn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; transfer gate
xtsp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; transfer gate
xsi sb s vdd vss rxdiv_inverter wn=0.65 wp=1 ; drives the keeper and qb
xsf s sb ckb ck vdd vss rxdiv_clocked_inverter

* outputs
xqo q s vdd vss rxdiv_inverter wn=0.65 wp=1 ; local loads only
xqbo qb sb vdd vss rxdiv_inverter wn=0.65 wp=1 ; local loads only

.ends rxdiv_dff

* Feedback inverter, driving only while en is high
.subckt rxdiv_clocked_inverter y a en enb vdd vss
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xp2 y enb p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xn2 y en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
.ends rxdiv_clocked_inverter

.subckt rxdiv_nor2 y a b vdd vss
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked pull-up
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked pull-up
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; single, near minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; single, near minimum
.ends rxdiv_nor2

.subckt rxdiv_nor3 y a b c vdd vss
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three-high pull-up
xpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three-high pull-up
xpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three-high pull-up
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; single, near minimum
.ends rxdiv_nor3

.subckt rxdiv_inverter y a vdd vss wn=0.65 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rxdiv_inverter
