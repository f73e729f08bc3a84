* Split receive termination, 100 ohm to each rail at the centre code

* Every code leg is built from one poly unit of 4 LSB (about 1.9 k with its
* switch), in series for bits 0 and 1 and in parallel above, so the binary
* weights track over process and temperature. The poly length puts the
* centre code near 32 at tt. The switch width scales with
* the leg weight for the same reason, and the switches sit at the rail end.

.subckt rx_term pad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vdd vss

* pull-up gate drive
xupinv0 up0 upb0 vdd vss rx_term_inv
xupinv1 up1 upb1 vdd vss rx_term_inv
xupinv2 up2 upb2 vdd vss rx_term_inv
xupinv3 up3 upb3 vdd vss rx_term_inv
xupinv4 up4 upb4 vdd vss rx_term_inv
xupinv5 up5 upb5 vdd vss rx_term_inv

* The code-leg switches (pfet 6 um, nfet 3 um a unit) are a compromise.
* The drains of the off legs load the pad through their poly, against a
* 100 fF budget, while a small switch makes the leg less linear. The base
* switches are always on, so they are wide at no cost to the pad.

* pull-up base, about 42 LSB, always on
xrub_0 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_1 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_2 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_3 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_4 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_5 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_6 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xrub_7 pad ubase vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswub ubase vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8

* bit 0, 4 units in series
xru0_0 pad nu0_1 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru0_1 nu0_1 nu0_2 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru0_2 nu0_2 nu0_3 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru0_3 nu0_3 su0 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswu0 su0 upb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit 1, 2 units in series
xru1_0 pad nu1_1 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru1_1 nu1_1 su1 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswu1 su1 upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 2, one unit
xru2_0 pad su2 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswu2 su2 upb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bit 3, 2 units in parallel
xru3_0 pad su3 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru3_1 pad su3 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswu3 su3 upb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2

* bit 4, 4 units in parallel
xru4_0 pad su4 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru4_1 pad su4 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru4_2 pad su4 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru4_3 pad su4 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswu4 su4 upb4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4

* bit 5, 8 units in parallel
xru5_0 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_1 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_2 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_3 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_4 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_5 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_6 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xru5_7 pad su5 vss sky130_fd_pr__res_high_po_0p69 l=1.45
xswu5 su5 upb5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8

* pull-down base, about 42 LSB, always on
xrdb_0 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_1 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_2 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_3 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_4 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_5 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_6 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrdb_7 pad dbase vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswdb dbase vdd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8

* bit 0, 4 units in series
xrd0_0 pad nd0_1 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd0_1 nd0_1 nd0_2 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd0_2 nd0_2 nd0_3 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd0_3 nd0_3 sd0 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswd0 sd0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 1, 2 units in series
xrd1_0 pad nd1_1 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd1_1 nd1_1 sd1 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswd1 sd1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit 2, one unit
xrd2_0 pad sd2 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswd2 sd2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 3, 2 units in parallel
xrd3_0 pad sd3 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd3_1 pad sd3 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswd3 sd3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2

* bit 4, 4 units in parallel
xrd4_0 pad sd4 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd4_1 pad sd4 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd4_2 pad sd4 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd4_3 pad sd4 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswd4 sd4 dn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4

* bit 5, 8 units in parallel
xrd5_0 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_1 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_2 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_3 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_4 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_5 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_6 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xrd5_7 pad sd5 vss sky130_fd_pr__res_high_po_0p69 l=1.84
xswd5 sd5 dn5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8

cw_pad pad vss 15f ; wire estimate
.ends rx_term

* code inverter, static, so minimum size
.subckt rx_term_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rx_term_inv
