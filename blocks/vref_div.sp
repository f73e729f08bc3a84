* Slicer reference at VDD/2

* The two halves are the same device, so the ratio holds over corners and
* temperature. The decoupling is split between the rails so supply noise
* reaches vref at the same half ratio as it reaches the termination centre.

.subckt vref_div vref vdd vss

* 30 k each, about 30 uA from the supply
* The widest poly keeps the mismatch near 1.2 mV sigma at vref, where the
* 1.41 um form gave about 5 mV.
xtop vdd vref vss sky130_fd_pr__res_xhigh_po_5p73 l=84
xbot vref vss vss sky130_fd_pr__res_xhigh_po_5p73 l=84

* decoupling, 2 x 1.2 pF
xcup vdd vref sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcdn vref vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

cw_vref vref vss 20f ; wire estimate
.ends vref_div
