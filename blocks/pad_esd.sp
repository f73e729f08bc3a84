* pad_esd: pad metal with ESD diodes to both rails

.subckt pad_esd pad vdd vss

* clamp to vss, 5 um x 10 um
* sized for the die-to-die CDM level, about 74 fF at 0.9 V
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=30

* clamp to vdd, 5 um x 16 um
* larger than the n clamp because p+ to nwell has about 60 % of its capacitance per area
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=80 perim=42

* pad metal and bump landing to substrate, wire estimate
* A plain capacitor is used because this is the parasitic of the pad stack, not a designed capacitor.
cw_pad pad vss 55f

.ends pad_esd
