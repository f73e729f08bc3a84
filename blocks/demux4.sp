* 1:4 flop demux of one slicer output
*
* Bit map of the lane. Every demux loads its word on the clock edge where
* its fin is high and passes fin on, one flop later, as fout. The chain is
* rxdiv frame -> d0 (clk_d) -> e1 (clk_eb) -> d1 (clk_db) -> e0 (clk_e), so
* each hop has 750 ps. The logic takes the four words on the rising edge of
* clk250 at time C (a clk_d edge). The table gives, for each q, how long
* before C its slicer took the bit.
*
*   demux  clock   q0       q1       q2       q3
*   d0     clk_d   7.00 ns  6.00 ns  5.00 ns  4.00 ns
*   e1     clk_eb  6.25 ns  5.25 ns  4.25 ns  3.25 ns
*   d1     clk_db  5.50 ns  4.50 ns  3.50 ns  2.50 ns
*   e0     clk_e   4.75 ns  3.75 ns  2.75 ns  1.75 ns
*
* In data bits counted back from C (one UI is 500 ps), d0 holds bits 14, 12,
* 10 and 8 and d1 holds 11, 9, 7 and 5. The e1 bits sit between data bits
* 13/12, 11/10, 9/8 and 7/6, the e0 bits between 10/9, 8/7, 6/5 and 4/3.

.subckt demux4 d clk fin q0 q1 q2 q3 fout vdd vss

* local clock
* ckp follows clk. The shift chain runs on the falling edge so the slicer
* output is taken half a cycle after it resolves, whatever the amplitude.
xckn ckn clk vdd vss demux4_inverter wn=1 wp=2 ; one gate load on the lane clock
xckp ckp ckn vdd vss demux4_inverter wn=2 wp=4 ; nine flops
cw_ckn ckn vss 4f ; wire estimate
cw_ckp ckp vss 6f ; wire estimate

* shift chain, falling edge
xs0 d ckn ckp s0 vdd vss demux4_dff
xs1 s0 ckn ckp s1 vdd vss demux4_dff
xs2 s1 ckn ckp s2 vdd vss demux4_dff
xs3 s2 ckn ckp s3 vdd vss demux4_dff

* frame enable, retimed and passed on
xfinb finb fin vdd vss demux4_inverter wn=0.65 wp=1 ; one gate load on the chain wire
xfen fen finb vdd vss demux4_inverter wn=1 wp=2 ; four mux gates and a flop
xfout fen ckp ckn fout vdd vss demux4_dff

* word register, rising edge, loads while fen is high
xm0 s3 q0 fen finb load0 vdd vss demux4_mux
xm1 s2 q1 fen finb load1 vdd vss demux4_mux
xm2 s1 q2 fen finb load2 vdd vss demux4_mux
xm3 s0 q3 fen finb load3 vdd vss demux4_mux
xq0 load0 ckp ckn q0 vdd vss demux4_dff
xq1 load1 ckp ckn q1 vdd vss demux4_dff
xq2 load2 ckp ckn q2 vdd vss demux4_dff
xq3 load3 ckp ckn q3 vdd vss demux4_dff

.ends demux4

* Static master-slave flop. The master is transparent while ck is low, so
* the flop takes d on the rising edge of ck. Swap ck and ckb for the
* falling edge.
.subckt demux4_dff d ck ckb q vdd vss

* master
xtmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; input gate
xtmp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; input gate
xmi mb m vdd vss demux4_inverter wn=0.65 wp=1 ; drives the transfer gate only
xmf m mb ck ckb vdd vss demux4_clocked_inverter

* slave
xtsn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; transfer gate
xtsp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; transfer gate
xsi sb s vdd vss demux4_inverter wn=0.65 wp=1 ; drives the keeper only
xsf s sb ckb ck vdd vss demux4_clocked_inverter

* output
xqo q s vdd vss demux4_inverter wn=1 wp=2 ; wire to the next flop or the logic

.ends demux4_dff

* Feedback inverter, driving only while en is high
.subckt demux4_clocked_inverter y a en enb vdd vss
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xp2 y enb p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xn2 y en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
.ends demux4_clocked_inverter

* 2:1 transmission-gate mux, y = a when sel is high, else b
.subckt demux4_mux a b sel selb y vdd vss
xan a sel y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; series with the flop input gate
xap a selb y vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; series with the flop input gate
xbn b selb y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; series with the flop input gate
xbp b sel y vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; series with the flop input gate
.ends demux4_mux

.subckt demux4_inverter y a vdd vss wn=0.65 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends demux4_inverter
