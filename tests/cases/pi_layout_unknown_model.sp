* PI netlist with a device model that the layout script cannot draw
.subckt pi_mixer t vdd vss
xq1 vdd t vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends pi_mixer
.subckt pi t vdd vss
xdata t vdd vss pi_mixer
.ends pi
