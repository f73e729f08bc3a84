* PI netlist without its mixer subcircuit, for the layout script's test
.subckt pi_input i ib q qb ia iab qa qab vdd vss
xn1_i i_n i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends pi_input
.subckt pi i ib q qb vdd vss
xinput i ib q qb ia iab qa qab vdd vss pi_input
.ends pi
