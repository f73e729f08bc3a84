Data driver edges into the pad at 2 Gb/s

* Plain parts stand in for what is outside the driver. The 50 ohm to VDD/2
* is the line seen from the near pad, up to the round trip of the channel,
* and the bench inverter is the last stage of the serializer.

.param legs=8

vsupply vdd 0 {vdd}
vground vss 0 0
vmid mid 0 {vdd/2}

* serializer output, 1010 at 2 Gb/s with 40 ps edges
vsource source 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rsource source sourceout 100
xserp inb sourceout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsern inb sourceout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* leg enables, the first `legs` on
ven0 en0 0 {legs > 0 ? vdd : 0}
ven1 en1 0 {legs > 1 ? vdd : 0}
ven2 en2 0 {legs > 2 ? vdd : 0}
ven3 en3 0 {legs > 3 ? vdd : 0}
ven4 en4 0 {legs > 4 ? vdd : 0}
ven5 en5 0 {legs > 5 ? vdd : 0}
ven6 en6 0 {legs > 6 ? vdd : 0}
ven7 en7 0 {legs > 7 ? vdd : 0}
ven8 en8 0 {legs > 8 ? vdd : 0}
ven9 en9 0 {legs > 9 ? vdd : 0}

xdut inb pad en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 vdd vss tx_sst
xpad pad vdd vss pad_esd
rline pad mid 50

.control
set num_threads=1
tran 1p 5n 0 1p

* settled levels just before the third falling and rising edges
meas tran high find v(pad) at=3.0n
meas tran low find v(pad) at=3.5n
let v20 = low + 0.2*(high - low)
let v80 = low + 0.8*(high - low)
meas tran rise trig v(pad) val=$&v20 rise=3 targ v(pad) val=$&v80 rise=3
meas tran fall trig v(pad) val=$&v80 fall=3 targ v(pad) val=$&v20 fall=3
meas tran supply avg i(vsupply) from=2n to=4n

let swing_mv = (high - low)*1000
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let edge_ps = max(rise_ps, fall_ps)
let power_mw = -supply*v(vdd)[0]*1000
echo "tx_swing_mv = $&swing_mv"
echo "tx_rise_ps = $&rise_ps"
echo "tx_fall_ps = $&fall_ps"
echo "tx_edge_ps = $&edge_ps"
echo "tx_power_mw = $&power_mw"
.endc
.end
