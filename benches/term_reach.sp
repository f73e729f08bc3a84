* Termination halves at the end code: can the calibration reach 100 ohm?

* Each half of rx_term is read alone at code 63, where its resistance is
* lowest: with the pad held at vdd the pull-up half has no voltage across it
* and the pull-down half carries all the current, and the other way round
* with the pad at vss. The calibration reaches the 100 ohm reference only if
* each half is at most 100 ohm there.

vsup vdd 0 {vdd}
vhigh pad_high vdd 0
vlow pad_low 0 0

xdown pad_high vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rx_term
xup pad_low vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rx_term

.control
set num_threads=1
op
let dn_ohm = v(vdd)/abs(i(vhigh))
let up_ohm = v(vdd)/abs(i(vlow))
echo "dn_ohm = $&dn_ohm"
echo "up_ohm = $&up_ohm"
.endc

.end
