* 12 mm organic-package trace, RLGC ladder with skin and dielectric branches
* Written by channel/make_channel.py; edit the parameters there, not this file.
* 12 sections of 1 mm, 6.5 ps/mm, Z0 50 ohm lossless, Rdc 4.18 ohm/mm, tan delta 0.02
* Plain R, L, C and K: this is a testbench model of the package, not part of the IP.

.subckt channel1 near far
lbn near n_b 3e-11
cbn n_b 0 2.5e-14
lvn n_b w_0 9e-11
cvn w_0 0 4e-14
lbf far f_b 3e-11
cbf f_b 0 2.5e-14
lvf f_b w_12 9e-11
cvf w_12 0 4e-14
rw_1 w_0 w_1r 4.18
rsw_1_0 w_1r w_1s0 0.468179
lsw_1_0 w_1r w_1s0 2.48377e-11
rsw_1_1 w_1s0 w_1s1 2.67749
lsw_1_1 w_1s0 w_1s1 3.55113e-11
rsw_1_2 w_1s1 w_1s2 19.8007
lsw_1_2 w_1s1 w_1s2 5.25229e-11
lw_1 w_1s2 w_1 2.36006e-10
rw_2 w_1 w_2r 4.18
rsw_2_0 w_2r w_2s0 0.468179
lsw_2_0 w_2r w_2s0 2.48377e-11
rsw_2_1 w_2s0 w_2s1 2.67749
lsw_2_1 w_2s0 w_2s1 3.55113e-11
rsw_2_2 w_2s1 w_2s2 19.8007
lsw_2_2 w_2s1 w_2s2 5.25229e-11
lw_2 w_2s2 w_2 2.36006e-10
rw_3 w_2 w_3r 4.18
rsw_3_0 w_3r w_3s0 0.468179
lsw_3_0 w_3r w_3s0 2.48377e-11
rsw_3_1 w_3s0 w_3s1 2.67749
lsw_3_1 w_3s0 w_3s1 3.55113e-11
rsw_3_2 w_3s1 w_3s2 19.8007
lsw_3_2 w_3s1 w_3s2 5.25229e-11
lw_3 w_3s2 w_3 2.36006e-10
rw_4 w_3 w_4r 4.18
rsw_4_0 w_4r w_4s0 0.468179
lsw_4_0 w_4r w_4s0 2.48377e-11
rsw_4_1 w_4s0 w_4s1 2.67749
lsw_4_1 w_4s0 w_4s1 3.55113e-11
rsw_4_2 w_4s1 w_4s2 19.8007
lsw_4_2 w_4s1 w_4s2 5.25229e-11
lw_4 w_4s2 w_4 2.36006e-10
rw_5 w_4 w_5r 4.18
rsw_5_0 w_5r w_5s0 0.468179
lsw_5_0 w_5r w_5s0 2.48377e-11
rsw_5_1 w_5s0 w_5s1 2.67749
lsw_5_1 w_5s0 w_5s1 3.55113e-11
rsw_5_2 w_5s1 w_5s2 19.8007
lsw_5_2 w_5s1 w_5s2 5.25229e-11
lw_5 w_5s2 w_5 2.36006e-10
rw_6 w_5 w_6r 4.18
rsw_6_0 w_6r w_6s0 0.468179
lsw_6_0 w_6r w_6s0 2.48377e-11
rsw_6_1 w_6s0 w_6s1 2.67749
lsw_6_1 w_6s0 w_6s1 3.55113e-11
rsw_6_2 w_6s1 w_6s2 19.8007
lsw_6_2 w_6s1 w_6s2 5.25229e-11
lw_6 w_6s2 w_6 2.36006e-10
rw_7 w_6 w_7r 4.18
rsw_7_0 w_7r w_7s0 0.468179
lsw_7_0 w_7r w_7s0 2.48377e-11
rsw_7_1 w_7s0 w_7s1 2.67749
lsw_7_1 w_7s0 w_7s1 3.55113e-11
rsw_7_2 w_7s1 w_7s2 19.8007
lsw_7_2 w_7s1 w_7s2 5.25229e-11
lw_7 w_7s2 w_7 2.36006e-10
rw_8 w_7 w_8r 4.18
rsw_8_0 w_8r w_8s0 0.468179
lsw_8_0 w_8r w_8s0 2.48377e-11
rsw_8_1 w_8s0 w_8s1 2.67749
lsw_8_1 w_8s0 w_8s1 3.55113e-11
rsw_8_2 w_8s1 w_8s2 19.8007
lsw_8_2 w_8s1 w_8s2 5.25229e-11
lw_8 w_8s2 w_8 2.36006e-10
rw_9 w_8 w_9r 4.18
rsw_9_0 w_9r w_9s0 0.468179
lsw_9_0 w_9r w_9s0 2.48377e-11
rsw_9_1 w_9s0 w_9s1 2.67749
lsw_9_1 w_9s0 w_9s1 3.55113e-11
rsw_9_2 w_9s1 w_9s2 19.8007
lsw_9_2 w_9s1 w_9s2 5.25229e-11
lw_9 w_9s2 w_9 2.36006e-10
rw_10 w_9 w_10r 4.18
rsw_10_0 w_10r w_10s0 0.468179
lsw_10_0 w_10r w_10s0 2.48377e-11
rsw_10_1 w_10s0 w_10s1 2.67749
lsw_10_1 w_10s0 w_10s1 3.55113e-11
rsw_10_2 w_10s1 w_10s2 19.8007
lsw_10_2 w_10s1 w_10s2 5.25229e-11
lw_10 w_10s2 w_10 2.36006e-10
rw_11 w_10 w_11r 4.18
rsw_11_0 w_11r w_11s0 0.468179
lsw_11_0 w_11r w_11s0 2.48377e-11
rsw_11_1 w_11s0 w_11s1 2.67749
lsw_11_1 w_11s0 w_11s1 3.55113e-11
rsw_11_2 w_11s1 w_11s2 19.8007
lsw_11_2 w_11s1 w_11s2 5.25229e-11
lw_11 w_11s2 w_11 2.36006e-10
rw_12 w_11 w_12r 4.18
rsw_12_0 w_12r w_12s0 0.468179
lsw_12_0 w_12r w_12s0 2.48377e-11
rsw_12_1 w_12s0 w_12s1 2.67749
lsw_12_1 w_12s0 w_12s1 3.55113e-11
rsw_12_2 w_12s1 w_12s2 19.8007
lsw_12_2 w_12s1 w_12s2 5.25229e-11
lw_12 w_12s2 w_12 2.36006e-10
cw_0 w_0 0 6.26002e-14
rdw_0_0 w_0 w_0d0 337746
cdw_0_0 w_0d0 0 2.35613e-15
rdw_0_1 w_0 w_0d1 44882.5
cdw_0_1 w_0d1 0 1.77302e-15
rdw_0_2 w_0 w_0d2 3481.15
cdw_0_2 w_0d2 0 2.28595e-15
cw_1 w_1 0 1.252e-13
rdw_1_0 w_1 w_1d0 168873
cdw_1_0 w_1d0 0 4.71226e-15
rdw_1_1 w_1 w_1d1 22441.2
cdw_1_1 w_1d1 0 3.54604e-15
rdw_1_2 w_1 w_1d2 1740.57
cdw_1_2 w_1d2 0 4.57191e-15
cw_2 w_2 0 1.252e-13
rdw_2_0 w_2 w_2d0 168873
cdw_2_0 w_2d0 0 4.71226e-15
rdw_2_1 w_2 w_2d1 22441.2
cdw_2_1 w_2d1 0 3.54604e-15
rdw_2_2 w_2 w_2d2 1740.57
cdw_2_2 w_2d2 0 4.57191e-15
cw_3 w_3 0 1.252e-13
rdw_3_0 w_3 w_3d0 168873
cdw_3_0 w_3d0 0 4.71226e-15
rdw_3_1 w_3 w_3d1 22441.2
cdw_3_1 w_3d1 0 3.54604e-15
rdw_3_2 w_3 w_3d2 1740.57
cdw_3_2 w_3d2 0 4.57191e-15
cw_4 w_4 0 1.252e-13
rdw_4_0 w_4 w_4d0 168873
cdw_4_0 w_4d0 0 4.71226e-15
rdw_4_1 w_4 w_4d1 22441.2
cdw_4_1 w_4d1 0 3.54604e-15
rdw_4_2 w_4 w_4d2 1740.57
cdw_4_2 w_4d2 0 4.57191e-15
cw_5 w_5 0 1.252e-13
rdw_5_0 w_5 w_5d0 168873
cdw_5_0 w_5d0 0 4.71226e-15
rdw_5_1 w_5 w_5d1 22441.2
cdw_5_1 w_5d1 0 3.54604e-15
rdw_5_2 w_5 w_5d2 1740.57
cdw_5_2 w_5d2 0 4.57191e-15
cw_6 w_6 0 1.252e-13
rdw_6_0 w_6 w_6d0 168873
cdw_6_0 w_6d0 0 4.71226e-15
rdw_6_1 w_6 w_6d1 22441.2
cdw_6_1 w_6d1 0 3.54604e-15
rdw_6_2 w_6 w_6d2 1740.57
cdw_6_2 w_6d2 0 4.57191e-15
cw_7 w_7 0 1.252e-13
rdw_7_0 w_7 w_7d0 168873
cdw_7_0 w_7d0 0 4.71226e-15
rdw_7_1 w_7 w_7d1 22441.2
cdw_7_1 w_7d1 0 3.54604e-15
rdw_7_2 w_7 w_7d2 1740.57
cdw_7_2 w_7d2 0 4.57191e-15
cw_8 w_8 0 1.252e-13
rdw_8_0 w_8 w_8d0 168873
cdw_8_0 w_8d0 0 4.71226e-15
rdw_8_1 w_8 w_8d1 22441.2
cdw_8_1 w_8d1 0 3.54604e-15
rdw_8_2 w_8 w_8d2 1740.57
cdw_8_2 w_8d2 0 4.57191e-15
cw_9 w_9 0 1.252e-13
rdw_9_0 w_9 w_9d0 168873
cdw_9_0 w_9d0 0 4.71226e-15
rdw_9_1 w_9 w_9d1 22441.2
cdw_9_1 w_9d1 0 3.54604e-15
rdw_9_2 w_9 w_9d2 1740.57
cdw_9_2 w_9d2 0 4.57191e-15
cw_10 w_10 0 1.252e-13
rdw_10_0 w_10 w_10d0 168873
cdw_10_0 w_10d0 0 4.71226e-15
rdw_10_1 w_10 w_10d1 22441.2
cdw_10_1 w_10d1 0 3.54604e-15
rdw_10_2 w_10 w_10d2 1740.57
cdw_10_2 w_10d2 0 4.57191e-15
cw_11 w_11 0 1.252e-13
rdw_11_0 w_11 w_11d0 168873
cdw_11_0 w_11d0 0 4.71226e-15
rdw_11_1 w_11 w_11d1 22441.2
cdw_11_1 w_11d1 0 3.54604e-15
rdw_11_2 w_11 w_11d2 1740.57
cdw_11_2 w_11d2 0 4.57191e-15
cw_12 w_12 0 6.26002e-14
rdw_12_0 w_12 w_12d0 337746
cdw_12_0 w_12d0 0 2.35613e-15
rdw_12_1 w_12 w_12d1 44882.5
cdw_12_1 w_12d1 0 1.77302e-15
rdw_12_2 w_12 w_12d2 3481.15
cdw_12_2 w_12d2 0 2.28595e-15
.ends channel1

.subckt channel3 near1 near2 near3 far1 far2 far3
lbn1 near1 n1_b 3e-11
cbn1 n1_b 0 2.5e-14
lvn1 n1_b w1_0 9e-11
cvn1 w1_0 0 4e-14
lbf1 far1 f1_b 3e-11
cbf1 f1_b 0 2.5e-14
lvf1 f1_b w1_12 9e-11
cvf1 w1_12 0 4e-14
rw1_1 w1_0 w1_1r 4.18
rsw1_1_0 w1_1r w1_1s0 0.468179
lsw1_1_0 w1_1r w1_1s0 2.48377e-11
rsw1_1_1 w1_1s0 w1_1s1 2.67749
lsw1_1_1 w1_1s0 w1_1s1 3.55113e-11
rsw1_1_2 w1_1s1 w1_1s2 19.8007
lsw1_1_2 w1_1s1 w1_1s2 5.25229e-11
lw1_1 w1_1s2 w1_1 2.36006e-10
rw1_2 w1_1 w1_2r 4.18
rsw1_2_0 w1_2r w1_2s0 0.468179
lsw1_2_0 w1_2r w1_2s0 2.48377e-11
rsw1_2_1 w1_2s0 w1_2s1 2.67749
lsw1_2_1 w1_2s0 w1_2s1 3.55113e-11
rsw1_2_2 w1_2s1 w1_2s2 19.8007
lsw1_2_2 w1_2s1 w1_2s2 5.25229e-11
lw1_2 w1_2s2 w1_2 2.36006e-10
rw1_3 w1_2 w1_3r 4.18
rsw1_3_0 w1_3r w1_3s0 0.468179
lsw1_3_0 w1_3r w1_3s0 2.48377e-11
rsw1_3_1 w1_3s0 w1_3s1 2.67749
lsw1_3_1 w1_3s0 w1_3s1 3.55113e-11
rsw1_3_2 w1_3s1 w1_3s2 19.8007
lsw1_3_2 w1_3s1 w1_3s2 5.25229e-11
lw1_3 w1_3s2 w1_3 2.36006e-10
rw1_4 w1_3 w1_4r 4.18
rsw1_4_0 w1_4r w1_4s0 0.468179
lsw1_4_0 w1_4r w1_4s0 2.48377e-11
rsw1_4_1 w1_4s0 w1_4s1 2.67749
lsw1_4_1 w1_4s0 w1_4s1 3.55113e-11
rsw1_4_2 w1_4s1 w1_4s2 19.8007
lsw1_4_2 w1_4s1 w1_4s2 5.25229e-11
lw1_4 w1_4s2 w1_4 2.36006e-10
rw1_5 w1_4 w1_5r 4.18
rsw1_5_0 w1_5r w1_5s0 0.468179
lsw1_5_0 w1_5r w1_5s0 2.48377e-11
rsw1_5_1 w1_5s0 w1_5s1 2.67749
lsw1_5_1 w1_5s0 w1_5s1 3.55113e-11
rsw1_5_2 w1_5s1 w1_5s2 19.8007
lsw1_5_2 w1_5s1 w1_5s2 5.25229e-11
lw1_5 w1_5s2 w1_5 2.36006e-10
rw1_6 w1_5 w1_6r 4.18
rsw1_6_0 w1_6r w1_6s0 0.468179
lsw1_6_0 w1_6r w1_6s0 2.48377e-11
rsw1_6_1 w1_6s0 w1_6s1 2.67749
lsw1_6_1 w1_6s0 w1_6s1 3.55113e-11
rsw1_6_2 w1_6s1 w1_6s2 19.8007
lsw1_6_2 w1_6s1 w1_6s2 5.25229e-11
lw1_6 w1_6s2 w1_6 2.36006e-10
rw1_7 w1_6 w1_7r 4.18
rsw1_7_0 w1_7r w1_7s0 0.468179
lsw1_7_0 w1_7r w1_7s0 2.48377e-11
rsw1_7_1 w1_7s0 w1_7s1 2.67749
lsw1_7_1 w1_7s0 w1_7s1 3.55113e-11
rsw1_7_2 w1_7s1 w1_7s2 19.8007
lsw1_7_2 w1_7s1 w1_7s2 5.25229e-11
lw1_7 w1_7s2 w1_7 2.36006e-10
rw1_8 w1_7 w1_8r 4.18
rsw1_8_0 w1_8r w1_8s0 0.468179
lsw1_8_0 w1_8r w1_8s0 2.48377e-11
rsw1_8_1 w1_8s0 w1_8s1 2.67749
lsw1_8_1 w1_8s0 w1_8s1 3.55113e-11
rsw1_8_2 w1_8s1 w1_8s2 19.8007
lsw1_8_2 w1_8s1 w1_8s2 5.25229e-11
lw1_8 w1_8s2 w1_8 2.36006e-10
rw1_9 w1_8 w1_9r 4.18
rsw1_9_0 w1_9r w1_9s0 0.468179
lsw1_9_0 w1_9r w1_9s0 2.48377e-11
rsw1_9_1 w1_9s0 w1_9s1 2.67749
lsw1_9_1 w1_9s0 w1_9s1 3.55113e-11
rsw1_9_2 w1_9s1 w1_9s2 19.8007
lsw1_9_2 w1_9s1 w1_9s2 5.25229e-11
lw1_9 w1_9s2 w1_9 2.36006e-10
rw1_10 w1_9 w1_10r 4.18
rsw1_10_0 w1_10r w1_10s0 0.468179
lsw1_10_0 w1_10r w1_10s0 2.48377e-11
rsw1_10_1 w1_10s0 w1_10s1 2.67749
lsw1_10_1 w1_10s0 w1_10s1 3.55113e-11
rsw1_10_2 w1_10s1 w1_10s2 19.8007
lsw1_10_2 w1_10s1 w1_10s2 5.25229e-11
lw1_10 w1_10s2 w1_10 2.36006e-10
rw1_11 w1_10 w1_11r 4.18
rsw1_11_0 w1_11r w1_11s0 0.468179
lsw1_11_0 w1_11r w1_11s0 2.48377e-11
rsw1_11_1 w1_11s0 w1_11s1 2.67749
lsw1_11_1 w1_11s0 w1_11s1 3.55113e-11
rsw1_11_2 w1_11s1 w1_11s2 19.8007
lsw1_11_2 w1_11s1 w1_11s2 5.25229e-11
lw1_11 w1_11s2 w1_11 2.36006e-10
rw1_12 w1_11 w1_12r 4.18
rsw1_12_0 w1_12r w1_12s0 0.468179
lsw1_12_0 w1_12r w1_12s0 2.48377e-11
rsw1_12_1 w1_12s0 w1_12s1 2.67749
lsw1_12_1 w1_12s0 w1_12s1 3.55113e-11
rsw1_12_2 w1_12s1 w1_12s2 19.8007
lsw1_12_2 w1_12s1 w1_12s2 5.25229e-11
lw1_12 w1_12s2 w1_12 2.36006e-10
cw1_0 w1_0 0 1.58002e-14
rdw1_0_0 w1_0 w1_0d0 337746
cdw1_0_0 w1_0d0 0 2.35613e-15
rdw1_0_1 w1_0 w1_0d1 44882.5
cdw1_0_1 w1_0d1 0 1.77302e-15
rdw1_0_2 w1_0 w1_0d2 3481.15
cdw1_0_2 w1_0d2 0 2.28595e-15
cw1_1 w1_1 0 3.16004e-14
rdw1_1_0 w1_1 w1_1d0 168873
cdw1_1_0 w1_1d0 0 4.71226e-15
rdw1_1_1 w1_1 w1_1d1 22441.2
cdw1_1_1 w1_1d1 0 3.54604e-15
rdw1_1_2 w1_1 w1_1d2 1740.57
cdw1_1_2 w1_1d2 0 4.57191e-15
cw1_2 w1_2 0 3.16004e-14
rdw1_2_0 w1_2 w1_2d0 168873
cdw1_2_0 w1_2d0 0 4.71226e-15
rdw1_2_1 w1_2 w1_2d1 22441.2
cdw1_2_1 w1_2d1 0 3.54604e-15
rdw1_2_2 w1_2 w1_2d2 1740.57
cdw1_2_2 w1_2d2 0 4.57191e-15
cw1_3 w1_3 0 3.16004e-14
rdw1_3_0 w1_3 w1_3d0 168873
cdw1_3_0 w1_3d0 0 4.71226e-15
rdw1_3_1 w1_3 w1_3d1 22441.2
cdw1_3_1 w1_3d1 0 3.54604e-15
rdw1_3_2 w1_3 w1_3d2 1740.57
cdw1_3_2 w1_3d2 0 4.57191e-15
cw1_4 w1_4 0 3.16004e-14
rdw1_4_0 w1_4 w1_4d0 168873
cdw1_4_0 w1_4d0 0 4.71226e-15
rdw1_4_1 w1_4 w1_4d1 22441.2
cdw1_4_1 w1_4d1 0 3.54604e-15
rdw1_4_2 w1_4 w1_4d2 1740.57
cdw1_4_2 w1_4d2 0 4.57191e-15
cw1_5 w1_5 0 3.16004e-14
rdw1_5_0 w1_5 w1_5d0 168873
cdw1_5_0 w1_5d0 0 4.71226e-15
rdw1_5_1 w1_5 w1_5d1 22441.2
cdw1_5_1 w1_5d1 0 3.54604e-15
rdw1_5_2 w1_5 w1_5d2 1740.57
cdw1_5_2 w1_5d2 0 4.57191e-15
cw1_6 w1_6 0 3.16004e-14
rdw1_6_0 w1_6 w1_6d0 168873
cdw1_6_0 w1_6d0 0 4.71226e-15
rdw1_6_1 w1_6 w1_6d1 22441.2
cdw1_6_1 w1_6d1 0 3.54604e-15
rdw1_6_2 w1_6 w1_6d2 1740.57
cdw1_6_2 w1_6d2 0 4.57191e-15
cw1_7 w1_7 0 3.16004e-14
rdw1_7_0 w1_7 w1_7d0 168873
cdw1_7_0 w1_7d0 0 4.71226e-15
rdw1_7_1 w1_7 w1_7d1 22441.2
cdw1_7_1 w1_7d1 0 3.54604e-15
rdw1_7_2 w1_7 w1_7d2 1740.57
cdw1_7_2 w1_7d2 0 4.57191e-15
cw1_8 w1_8 0 3.16004e-14
rdw1_8_0 w1_8 w1_8d0 168873
cdw1_8_0 w1_8d0 0 4.71226e-15
rdw1_8_1 w1_8 w1_8d1 22441.2
cdw1_8_1 w1_8d1 0 3.54604e-15
rdw1_8_2 w1_8 w1_8d2 1740.57
cdw1_8_2 w1_8d2 0 4.57191e-15
cw1_9 w1_9 0 3.16004e-14
rdw1_9_0 w1_9 w1_9d0 168873
cdw1_9_0 w1_9d0 0 4.71226e-15
rdw1_9_1 w1_9 w1_9d1 22441.2
cdw1_9_1 w1_9d1 0 3.54604e-15
rdw1_9_2 w1_9 w1_9d2 1740.57
cdw1_9_2 w1_9d2 0 4.57191e-15
cw1_10 w1_10 0 3.16004e-14
rdw1_10_0 w1_10 w1_10d0 168873
cdw1_10_0 w1_10d0 0 4.71226e-15
rdw1_10_1 w1_10 w1_10d1 22441.2
cdw1_10_1 w1_10d1 0 3.54604e-15
rdw1_10_2 w1_10 w1_10d2 1740.57
cdw1_10_2 w1_10d2 0 4.57191e-15
cw1_11 w1_11 0 3.16004e-14
rdw1_11_0 w1_11 w1_11d0 168873
cdw1_11_0 w1_11d0 0 4.71226e-15
rdw1_11_1 w1_11 w1_11d1 22441.2
cdw1_11_1 w1_11d1 0 3.54604e-15
rdw1_11_2 w1_11 w1_11d2 1740.57
cdw1_11_2 w1_11d2 0 4.57191e-15
cw1_12 w1_12 0 1.58002e-14
rdw1_12_0 w1_12 w1_12d0 337746
cdw1_12_0 w1_12d0 0 2.35613e-15
rdw1_12_1 w1_12 w1_12d1 44882.5
cdw1_12_1 w1_12d1 0 1.77302e-15
rdw1_12_2 w1_12 w1_12d2 3481.15
cdw1_12_2 w1_12d2 0 2.28595e-15
lbn2 near2 n2_b 3e-11
cbn2 n2_b 0 2.5e-14
lvn2 n2_b w2_0 9e-11
cvn2 w2_0 0 4e-14
lbf2 far2 f2_b 3e-11
cbf2 f2_b 0 2.5e-14
lvf2 f2_b w2_12 9e-11
cvf2 w2_12 0 4e-14
rw2_1 w2_0 w2_1r 4.18
rsw2_1_0 w2_1r w2_1s0 0.468179
lsw2_1_0 w2_1r w2_1s0 2.48377e-11
rsw2_1_1 w2_1s0 w2_1s1 2.67749
lsw2_1_1 w2_1s0 w2_1s1 3.55113e-11
rsw2_1_2 w2_1s1 w2_1s2 19.8007
lsw2_1_2 w2_1s1 w2_1s2 5.25229e-11
lw2_1 w2_1s2 w2_1 2.36006e-10
rw2_2 w2_1 w2_2r 4.18
rsw2_2_0 w2_2r w2_2s0 0.468179
lsw2_2_0 w2_2r w2_2s0 2.48377e-11
rsw2_2_1 w2_2s0 w2_2s1 2.67749
lsw2_2_1 w2_2s0 w2_2s1 3.55113e-11
rsw2_2_2 w2_2s1 w2_2s2 19.8007
lsw2_2_2 w2_2s1 w2_2s2 5.25229e-11
lw2_2 w2_2s2 w2_2 2.36006e-10
rw2_3 w2_2 w2_3r 4.18
rsw2_3_0 w2_3r w2_3s0 0.468179
lsw2_3_0 w2_3r w2_3s0 2.48377e-11
rsw2_3_1 w2_3s0 w2_3s1 2.67749
lsw2_3_1 w2_3s0 w2_3s1 3.55113e-11
rsw2_3_2 w2_3s1 w2_3s2 19.8007
lsw2_3_2 w2_3s1 w2_3s2 5.25229e-11
lw2_3 w2_3s2 w2_3 2.36006e-10
rw2_4 w2_3 w2_4r 4.18
rsw2_4_0 w2_4r w2_4s0 0.468179
lsw2_4_0 w2_4r w2_4s0 2.48377e-11
rsw2_4_1 w2_4s0 w2_4s1 2.67749
lsw2_4_1 w2_4s0 w2_4s1 3.55113e-11
rsw2_4_2 w2_4s1 w2_4s2 19.8007
lsw2_4_2 w2_4s1 w2_4s2 5.25229e-11
lw2_4 w2_4s2 w2_4 2.36006e-10
rw2_5 w2_4 w2_5r 4.18
rsw2_5_0 w2_5r w2_5s0 0.468179
lsw2_5_0 w2_5r w2_5s0 2.48377e-11
rsw2_5_1 w2_5s0 w2_5s1 2.67749
lsw2_5_1 w2_5s0 w2_5s1 3.55113e-11
rsw2_5_2 w2_5s1 w2_5s2 19.8007
lsw2_5_2 w2_5s1 w2_5s2 5.25229e-11
lw2_5 w2_5s2 w2_5 2.36006e-10
rw2_6 w2_5 w2_6r 4.18
rsw2_6_0 w2_6r w2_6s0 0.468179
lsw2_6_0 w2_6r w2_6s0 2.48377e-11
rsw2_6_1 w2_6s0 w2_6s1 2.67749
lsw2_6_1 w2_6s0 w2_6s1 3.55113e-11
rsw2_6_2 w2_6s1 w2_6s2 19.8007
lsw2_6_2 w2_6s1 w2_6s2 5.25229e-11
lw2_6 w2_6s2 w2_6 2.36006e-10
rw2_7 w2_6 w2_7r 4.18
rsw2_7_0 w2_7r w2_7s0 0.468179
lsw2_7_0 w2_7r w2_7s0 2.48377e-11
rsw2_7_1 w2_7s0 w2_7s1 2.67749
lsw2_7_1 w2_7s0 w2_7s1 3.55113e-11
rsw2_7_2 w2_7s1 w2_7s2 19.8007
lsw2_7_2 w2_7s1 w2_7s2 5.25229e-11
lw2_7 w2_7s2 w2_7 2.36006e-10
rw2_8 w2_7 w2_8r 4.18
rsw2_8_0 w2_8r w2_8s0 0.468179
lsw2_8_0 w2_8r w2_8s0 2.48377e-11
rsw2_8_1 w2_8s0 w2_8s1 2.67749
lsw2_8_1 w2_8s0 w2_8s1 3.55113e-11
rsw2_8_2 w2_8s1 w2_8s2 19.8007
lsw2_8_2 w2_8s1 w2_8s2 5.25229e-11
lw2_8 w2_8s2 w2_8 2.36006e-10
rw2_9 w2_8 w2_9r 4.18
rsw2_9_0 w2_9r w2_9s0 0.468179
lsw2_9_0 w2_9r w2_9s0 2.48377e-11
rsw2_9_1 w2_9s0 w2_9s1 2.67749
lsw2_9_1 w2_9s0 w2_9s1 3.55113e-11
rsw2_9_2 w2_9s1 w2_9s2 19.8007
lsw2_9_2 w2_9s1 w2_9s2 5.25229e-11
lw2_9 w2_9s2 w2_9 2.36006e-10
rw2_10 w2_9 w2_10r 4.18
rsw2_10_0 w2_10r w2_10s0 0.468179
lsw2_10_0 w2_10r w2_10s0 2.48377e-11
rsw2_10_1 w2_10s0 w2_10s1 2.67749
lsw2_10_1 w2_10s0 w2_10s1 3.55113e-11
rsw2_10_2 w2_10s1 w2_10s2 19.8007
lsw2_10_2 w2_10s1 w2_10s2 5.25229e-11
lw2_10 w2_10s2 w2_10 2.36006e-10
rw2_11 w2_10 w2_11r 4.18
rsw2_11_0 w2_11r w2_11s0 0.468179
lsw2_11_0 w2_11r w2_11s0 2.48377e-11
rsw2_11_1 w2_11s0 w2_11s1 2.67749
lsw2_11_1 w2_11s0 w2_11s1 3.55113e-11
rsw2_11_2 w2_11s1 w2_11s2 19.8007
lsw2_11_2 w2_11s1 w2_11s2 5.25229e-11
lw2_11 w2_11s2 w2_11 2.36006e-10
rw2_12 w2_11 w2_12r 4.18
rsw2_12_0 w2_12r w2_12s0 0.468179
lsw2_12_0 w2_12r w2_12s0 2.48377e-11
rsw2_12_1 w2_12s0 w2_12s1 2.67749
lsw2_12_1 w2_12s0 w2_12s1 3.55113e-11
rsw2_12_2 w2_12s1 w2_12s2 19.8007
lsw2_12_2 w2_12s1 w2_12s2 5.25229e-11
lw2_12 w2_12s2 w2_12 2.36006e-10
cw2_0 w2_0 0 1.58002e-14
rdw2_0_0 w2_0 w2_0d0 337746
cdw2_0_0 w2_0d0 0 2.35613e-15
rdw2_0_1 w2_0 w2_0d1 44882.5
cdw2_0_1 w2_0d1 0 1.77302e-15
rdw2_0_2 w2_0 w2_0d2 3481.15
cdw2_0_2 w2_0d2 0 2.28595e-15
cw2_1 w2_1 0 3.16004e-14
rdw2_1_0 w2_1 w2_1d0 168873
cdw2_1_0 w2_1d0 0 4.71226e-15
rdw2_1_1 w2_1 w2_1d1 22441.2
cdw2_1_1 w2_1d1 0 3.54604e-15
rdw2_1_2 w2_1 w2_1d2 1740.57
cdw2_1_2 w2_1d2 0 4.57191e-15
cw2_2 w2_2 0 3.16004e-14
rdw2_2_0 w2_2 w2_2d0 168873
cdw2_2_0 w2_2d0 0 4.71226e-15
rdw2_2_1 w2_2 w2_2d1 22441.2
cdw2_2_1 w2_2d1 0 3.54604e-15
rdw2_2_2 w2_2 w2_2d2 1740.57
cdw2_2_2 w2_2d2 0 4.57191e-15
cw2_3 w2_3 0 3.16004e-14
rdw2_3_0 w2_3 w2_3d0 168873
cdw2_3_0 w2_3d0 0 4.71226e-15
rdw2_3_1 w2_3 w2_3d1 22441.2
cdw2_3_1 w2_3d1 0 3.54604e-15
rdw2_3_2 w2_3 w2_3d2 1740.57
cdw2_3_2 w2_3d2 0 4.57191e-15
cw2_4 w2_4 0 3.16004e-14
rdw2_4_0 w2_4 w2_4d0 168873
cdw2_4_0 w2_4d0 0 4.71226e-15
rdw2_4_1 w2_4 w2_4d1 22441.2
cdw2_4_1 w2_4d1 0 3.54604e-15
rdw2_4_2 w2_4 w2_4d2 1740.57
cdw2_4_2 w2_4d2 0 4.57191e-15
cw2_5 w2_5 0 3.16004e-14
rdw2_5_0 w2_5 w2_5d0 168873
cdw2_5_0 w2_5d0 0 4.71226e-15
rdw2_5_1 w2_5 w2_5d1 22441.2
cdw2_5_1 w2_5d1 0 3.54604e-15
rdw2_5_2 w2_5 w2_5d2 1740.57
cdw2_5_2 w2_5d2 0 4.57191e-15
cw2_6 w2_6 0 3.16004e-14
rdw2_6_0 w2_6 w2_6d0 168873
cdw2_6_0 w2_6d0 0 4.71226e-15
rdw2_6_1 w2_6 w2_6d1 22441.2
cdw2_6_1 w2_6d1 0 3.54604e-15
rdw2_6_2 w2_6 w2_6d2 1740.57
cdw2_6_2 w2_6d2 0 4.57191e-15
cw2_7 w2_7 0 3.16004e-14
rdw2_7_0 w2_7 w2_7d0 168873
cdw2_7_0 w2_7d0 0 4.71226e-15
rdw2_7_1 w2_7 w2_7d1 22441.2
cdw2_7_1 w2_7d1 0 3.54604e-15
rdw2_7_2 w2_7 w2_7d2 1740.57
cdw2_7_2 w2_7d2 0 4.57191e-15
cw2_8 w2_8 0 3.16004e-14
rdw2_8_0 w2_8 w2_8d0 168873
cdw2_8_0 w2_8d0 0 4.71226e-15
rdw2_8_1 w2_8 w2_8d1 22441.2
cdw2_8_1 w2_8d1 0 3.54604e-15
rdw2_8_2 w2_8 w2_8d2 1740.57
cdw2_8_2 w2_8d2 0 4.57191e-15
cw2_9 w2_9 0 3.16004e-14
rdw2_9_0 w2_9 w2_9d0 168873
cdw2_9_0 w2_9d0 0 4.71226e-15
rdw2_9_1 w2_9 w2_9d1 22441.2
cdw2_9_1 w2_9d1 0 3.54604e-15
rdw2_9_2 w2_9 w2_9d2 1740.57
cdw2_9_2 w2_9d2 0 4.57191e-15
cw2_10 w2_10 0 3.16004e-14
rdw2_10_0 w2_10 w2_10d0 168873
cdw2_10_0 w2_10d0 0 4.71226e-15
rdw2_10_1 w2_10 w2_10d1 22441.2
cdw2_10_1 w2_10d1 0 3.54604e-15
rdw2_10_2 w2_10 w2_10d2 1740.57
cdw2_10_2 w2_10d2 0 4.57191e-15
cw2_11 w2_11 0 3.16004e-14
rdw2_11_0 w2_11 w2_11d0 168873
cdw2_11_0 w2_11d0 0 4.71226e-15
rdw2_11_1 w2_11 w2_11d1 22441.2
cdw2_11_1 w2_11d1 0 3.54604e-15
rdw2_11_2 w2_11 w2_11d2 1740.57
cdw2_11_2 w2_11d2 0 4.57191e-15
cw2_12 w2_12 0 1.58002e-14
rdw2_12_0 w2_12 w2_12d0 337746
cdw2_12_0 w2_12d0 0 2.35613e-15
rdw2_12_1 w2_12 w2_12d1 44882.5
cdw2_12_1 w2_12d1 0 1.77302e-15
rdw2_12_2 w2_12 w2_12d2 3481.15
cdw2_12_2 w2_12d2 0 2.28595e-15
lbn3 near3 n3_b 3e-11
cbn3 n3_b 0 2.5e-14
lvn3 n3_b w3_0 9e-11
cvn3 w3_0 0 4e-14
lbf3 far3 f3_b 3e-11
cbf3 f3_b 0 2.5e-14
lvf3 f3_b w3_12 9e-11
cvf3 w3_12 0 4e-14
rw3_1 w3_0 w3_1r 4.18
rsw3_1_0 w3_1r w3_1s0 0.468179
lsw3_1_0 w3_1r w3_1s0 2.48377e-11
rsw3_1_1 w3_1s0 w3_1s1 2.67749
lsw3_1_1 w3_1s0 w3_1s1 3.55113e-11
rsw3_1_2 w3_1s1 w3_1s2 19.8007
lsw3_1_2 w3_1s1 w3_1s2 5.25229e-11
lw3_1 w3_1s2 w3_1 2.36006e-10
rw3_2 w3_1 w3_2r 4.18
rsw3_2_0 w3_2r w3_2s0 0.468179
lsw3_2_0 w3_2r w3_2s0 2.48377e-11
rsw3_2_1 w3_2s0 w3_2s1 2.67749
lsw3_2_1 w3_2s0 w3_2s1 3.55113e-11
rsw3_2_2 w3_2s1 w3_2s2 19.8007
lsw3_2_2 w3_2s1 w3_2s2 5.25229e-11
lw3_2 w3_2s2 w3_2 2.36006e-10
rw3_3 w3_2 w3_3r 4.18
rsw3_3_0 w3_3r w3_3s0 0.468179
lsw3_3_0 w3_3r w3_3s0 2.48377e-11
rsw3_3_1 w3_3s0 w3_3s1 2.67749
lsw3_3_1 w3_3s0 w3_3s1 3.55113e-11
rsw3_3_2 w3_3s1 w3_3s2 19.8007
lsw3_3_2 w3_3s1 w3_3s2 5.25229e-11
lw3_3 w3_3s2 w3_3 2.36006e-10
rw3_4 w3_3 w3_4r 4.18
rsw3_4_0 w3_4r w3_4s0 0.468179
lsw3_4_0 w3_4r w3_4s0 2.48377e-11
rsw3_4_1 w3_4s0 w3_4s1 2.67749
lsw3_4_1 w3_4s0 w3_4s1 3.55113e-11
rsw3_4_2 w3_4s1 w3_4s2 19.8007
lsw3_4_2 w3_4s1 w3_4s2 5.25229e-11
lw3_4 w3_4s2 w3_4 2.36006e-10
rw3_5 w3_4 w3_5r 4.18
rsw3_5_0 w3_5r w3_5s0 0.468179
lsw3_5_0 w3_5r w3_5s0 2.48377e-11
rsw3_5_1 w3_5s0 w3_5s1 2.67749
lsw3_5_1 w3_5s0 w3_5s1 3.55113e-11
rsw3_5_2 w3_5s1 w3_5s2 19.8007
lsw3_5_2 w3_5s1 w3_5s2 5.25229e-11
lw3_5 w3_5s2 w3_5 2.36006e-10
rw3_6 w3_5 w3_6r 4.18
rsw3_6_0 w3_6r w3_6s0 0.468179
lsw3_6_0 w3_6r w3_6s0 2.48377e-11
rsw3_6_1 w3_6s0 w3_6s1 2.67749
lsw3_6_1 w3_6s0 w3_6s1 3.55113e-11
rsw3_6_2 w3_6s1 w3_6s2 19.8007
lsw3_6_2 w3_6s1 w3_6s2 5.25229e-11
lw3_6 w3_6s2 w3_6 2.36006e-10
rw3_7 w3_6 w3_7r 4.18
rsw3_7_0 w3_7r w3_7s0 0.468179
lsw3_7_0 w3_7r w3_7s0 2.48377e-11
rsw3_7_1 w3_7s0 w3_7s1 2.67749
lsw3_7_1 w3_7s0 w3_7s1 3.55113e-11
rsw3_7_2 w3_7s1 w3_7s2 19.8007
lsw3_7_2 w3_7s1 w3_7s2 5.25229e-11
lw3_7 w3_7s2 w3_7 2.36006e-10
rw3_8 w3_7 w3_8r 4.18
rsw3_8_0 w3_8r w3_8s0 0.468179
lsw3_8_0 w3_8r w3_8s0 2.48377e-11
rsw3_8_1 w3_8s0 w3_8s1 2.67749
lsw3_8_1 w3_8s0 w3_8s1 3.55113e-11
rsw3_8_2 w3_8s1 w3_8s2 19.8007
lsw3_8_2 w3_8s1 w3_8s2 5.25229e-11
lw3_8 w3_8s2 w3_8 2.36006e-10
rw3_9 w3_8 w3_9r 4.18
rsw3_9_0 w3_9r w3_9s0 0.468179
lsw3_9_0 w3_9r w3_9s0 2.48377e-11
rsw3_9_1 w3_9s0 w3_9s1 2.67749
lsw3_9_1 w3_9s0 w3_9s1 3.55113e-11
rsw3_9_2 w3_9s1 w3_9s2 19.8007
lsw3_9_2 w3_9s1 w3_9s2 5.25229e-11
lw3_9 w3_9s2 w3_9 2.36006e-10
rw3_10 w3_9 w3_10r 4.18
rsw3_10_0 w3_10r w3_10s0 0.468179
lsw3_10_0 w3_10r w3_10s0 2.48377e-11
rsw3_10_1 w3_10s0 w3_10s1 2.67749
lsw3_10_1 w3_10s0 w3_10s1 3.55113e-11
rsw3_10_2 w3_10s1 w3_10s2 19.8007
lsw3_10_2 w3_10s1 w3_10s2 5.25229e-11
lw3_10 w3_10s2 w3_10 2.36006e-10
rw3_11 w3_10 w3_11r 4.18
rsw3_11_0 w3_11r w3_11s0 0.468179
lsw3_11_0 w3_11r w3_11s0 2.48377e-11
rsw3_11_1 w3_11s0 w3_11s1 2.67749
lsw3_11_1 w3_11s0 w3_11s1 3.55113e-11
rsw3_11_2 w3_11s1 w3_11s2 19.8007
lsw3_11_2 w3_11s1 w3_11s2 5.25229e-11
lw3_11 w3_11s2 w3_11 2.36006e-10
rw3_12 w3_11 w3_12r 4.18
rsw3_12_0 w3_12r w3_12s0 0.468179
lsw3_12_0 w3_12r w3_12s0 2.48377e-11
rsw3_12_1 w3_12s0 w3_12s1 2.67749
lsw3_12_1 w3_12s0 w3_12s1 3.55113e-11
rsw3_12_2 w3_12s1 w3_12s2 19.8007
lsw3_12_2 w3_12s1 w3_12s2 5.25229e-11
lw3_12 w3_12s2 w3_12 2.36006e-10
cw3_0 w3_0 0 1.58002e-14
rdw3_0_0 w3_0 w3_0d0 337746
cdw3_0_0 w3_0d0 0 2.35613e-15
rdw3_0_1 w3_0 w3_0d1 44882.5
cdw3_0_1 w3_0d1 0 1.77302e-15
rdw3_0_2 w3_0 w3_0d2 3481.15
cdw3_0_2 w3_0d2 0 2.28595e-15
cw3_1 w3_1 0 3.16004e-14
rdw3_1_0 w3_1 w3_1d0 168873
cdw3_1_0 w3_1d0 0 4.71226e-15
rdw3_1_1 w3_1 w3_1d1 22441.2
cdw3_1_1 w3_1d1 0 3.54604e-15
rdw3_1_2 w3_1 w3_1d2 1740.57
cdw3_1_2 w3_1d2 0 4.57191e-15
cw3_2 w3_2 0 3.16004e-14
rdw3_2_0 w3_2 w3_2d0 168873
cdw3_2_0 w3_2d0 0 4.71226e-15
rdw3_2_1 w3_2 w3_2d1 22441.2
cdw3_2_1 w3_2d1 0 3.54604e-15
rdw3_2_2 w3_2 w3_2d2 1740.57
cdw3_2_2 w3_2d2 0 4.57191e-15
cw3_3 w3_3 0 3.16004e-14
rdw3_3_0 w3_3 w3_3d0 168873
cdw3_3_0 w3_3d0 0 4.71226e-15
rdw3_3_1 w3_3 w3_3d1 22441.2
cdw3_3_1 w3_3d1 0 3.54604e-15
rdw3_3_2 w3_3 w3_3d2 1740.57
cdw3_3_2 w3_3d2 0 4.57191e-15
cw3_4 w3_4 0 3.16004e-14
rdw3_4_0 w3_4 w3_4d0 168873
cdw3_4_0 w3_4d0 0 4.71226e-15
rdw3_4_1 w3_4 w3_4d1 22441.2
cdw3_4_1 w3_4d1 0 3.54604e-15
rdw3_4_2 w3_4 w3_4d2 1740.57
cdw3_4_2 w3_4d2 0 4.57191e-15
cw3_5 w3_5 0 3.16004e-14
rdw3_5_0 w3_5 w3_5d0 168873
cdw3_5_0 w3_5d0 0 4.71226e-15
rdw3_5_1 w3_5 w3_5d1 22441.2
cdw3_5_1 w3_5d1 0 3.54604e-15
rdw3_5_2 w3_5 w3_5d2 1740.57
cdw3_5_2 w3_5d2 0 4.57191e-15
cw3_6 w3_6 0 3.16004e-14
rdw3_6_0 w3_6 w3_6d0 168873
cdw3_6_0 w3_6d0 0 4.71226e-15
rdw3_6_1 w3_6 w3_6d1 22441.2
cdw3_6_1 w3_6d1 0 3.54604e-15
rdw3_6_2 w3_6 w3_6d2 1740.57
cdw3_6_2 w3_6d2 0 4.57191e-15
cw3_7 w3_7 0 3.16004e-14
rdw3_7_0 w3_7 w3_7d0 168873
cdw3_7_0 w3_7d0 0 4.71226e-15
rdw3_7_1 w3_7 w3_7d1 22441.2
cdw3_7_1 w3_7d1 0 3.54604e-15
rdw3_7_2 w3_7 w3_7d2 1740.57
cdw3_7_2 w3_7d2 0 4.57191e-15
cw3_8 w3_8 0 3.16004e-14
rdw3_8_0 w3_8 w3_8d0 168873
cdw3_8_0 w3_8d0 0 4.71226e-15
rdw3_8_1 w3_8 w3_8d1 22441.2
cdw3_8_1 w3_8d1 0 3.54604e-15
rdw3_8_2 w3_8 w3_8d2 1740.57
cdw3_8_2 w3_8d2 0 4.57191e-15
cw3_9 w3_9 0 3.16004e-14
rdw3_9_0 w3_9 w3_9d0 168873
cdw3_9_0 w3_9d0 0 4.71226e-15
rdw3_9_1 w3_9 w3_9d1 22441.2
cdw3_9_1 w3_9d1 0 3.54604e-15
rdw3_9_2 w3_9 w3_9d2 1740.57
cdw3_9_2 w3_9d2 0 4.57191e-15
cw3_10 w3_10 0 3.16004e-14
rdw3_10_0 w3_10 w3_10d0 168873
cdw3_10_0 w3_10d0 0 4.71226e-15
rdw3_10_1 w3_10 w3_10d1 22441.2
cdw3_10_1 w3_10d1 0 3.54604e-15
rdw3_10_2 w3_10 w3_10d2 1740.57
cdw3_10_2 w3_10d2 0 4.57191e-15
cw3_11 w3_11 0 3.16004e-14
rdw3_11_0 w3_11 w3_11d0 168873
cdw3_11_0 w3_11d0 0 4.71226e-15
rdw3_11_1 w3_11 w3_11d1 22441.2
cdw3_11_1 w3_11d1 0 3.54604e-15
rdw3_11_2 w3_11 w3_11d2 1740.57
cdw3_11_2 w3_11d2 0 4.57191e-15
cw3_12 w3_12 0 1.58002e-14
rdw3_12_0 w3_12 w3_12d0 337746
cdw3_12_0 w3_12d0 0 2.35613e-15
rdw3_12_1 w3_12 w3_12d1 44882.5
cdw3_12_1 w3_12d1 0 1.77302e-15
rdw3_12_2 w3_12 w3_12d2 3481.15
cdw3_12_2 w3_12d2 0 2.28595e-15
cm12_0 w1_0 w2_0 2.34e-14
cm23_0 w2_0 w3_0 2.34e-14
co1_0 w1_0 0 2.34e-14
co3_0 w3_0 0 2.34e-14
cm12_1 w1_1 w2_1 4.68e-14
cm23_1 w2_1 w3_1 4.68e-14
co1_1 w1_1 0 4.68e-14
co3_1 w3_1 0 4.68e-14
cm12_2 w1_2 w2_2 4.68e-14
cm23_2 w2_2 w3_2 4.68e-14
co1_2 w1_2 0 4.68e-14
co3_2 w3_2 0 4.68e-14
cm12_3 w1_3 w2_3 4.68e-14
cm23_3 w2_3 w3_3 4.68e-14
co1_3 w1_3 0 4.68e-14
co3_3 w3_3 0 4.68e-14
cm12_4 w1_4 w2_4 4.68e-14
cm23_4 w2_4 w3_4 4.68e-14
co1_4 w1_4 0 4.68e-14
co3_4 w3_4 0 4.68e-14
cm12_5 w1_5 w2_5 4.68e-14
cm23_5 w2_5 w3_5 4.68e-14
co1_5 w1_5 0 4.68e-14
co3_5 w3_5 0 4.68e-14
cm12_6 w1_6 w2_6 4.68e-14
cm23_6 w2_6 w3_6 4.68e-14
co1_6 w1_6 0 4.68e-14
co3_6 w3_6 0 4.68e-14
cm12_7 w1_7 w2_7 4.68e-14
cm23_7 w2_7 w3_7 4.68e-14
co1_7 w1_7 0 4.68e-14
co3_7 w3_7 0 4.68e-14
cm12_8 w1_8 w2_8 4.68e-14
cm23_8 w2_8 w3_8 4.68e-14
co1_8 w1_8 0 4.68e-14
co3_8 w3_8 0 4.68e-14
cm12_9 w1_9 w2_9 4.68e-14
cm23_9 w2_9 w3_9 4.68e-14
co1_9 w1_9 0 4.68e-14
co3_9 w3_9 0 4.68e-14
cm12_10 w1_10 w2_10 4.68e-14
cm23_10 w2_10 w3_10 4.68e-14
co1_10 w1_10 0 4.68e-14
co3_10 w3_10 0 4.68e-14
cm12_11 w1_11 w2_11 4.68e-14
cm23_11 w2_11 w3_11 4.68e-14
co1_11 w1_11 0 4.68e-14
co3_11 w3_11 0 4.68e-14
cm12_12 w1_12 w2_12 2.34e-14
cm23_12 w2_12 w3_12 2.34e-14
co1_12 w1_12 0 2.34e-14
co3_12 w3_12 0 2.34e-14
k12_1 lw1_1 lw2_1 0.36
k23_1 lw2_1 lw3_1 0.36
k13_1 lw1_1 lw3_1 0.126
k12_2 lw1_2 lw2_2 0.36
k23_2 lw2_2 lw3_2 0.36
k13_2 lw1_2 lw3_2 0.126
k12_3 lw1_3 lw2_3 0.36
k23_3 lw2_3 lw3_3 0.36
k13_3 lw1_3 lw3_3 0.126
k12_4 lw1_4 lw2_4 0.36
k23_4 lw2_4 lw3_4 0.36
k13_4 lw1_4 lw3_4 0.126
k12_5 lw1_5 lw2_5 0.36
k23_5 lw2_5 lw3_5 0.36
k13_5 lw1_5 lw3_5 0.126
k12_6 lw1_6 lw2_6 0.36
k23_6 lw2_6 lw3_6 0.36
k13_6 lw1_6 lw3_6 0.126
k12_7 lw1_7 lw2_7 0.36
k23_7 lw2_7 lw3_7 0.36
k13_7 lw1_7 lw3_7 0.126
k12_8 lw1_8 lw2_8 0.36
k23_8 lw2_8 lw3_8 0.36
k13_8 lw1_8 lw3_8 0.126
k12_9 lw1_9 lw2_9 0.36
k23_9 lw2_9 lw3_9 0.36
k13_9 lw1_9 lw3_9 0.126
k12_10 lw1_10 lw2_10 0.36
k23_10 lw2_10 lw3_10 0.36
k13_10 lw1_10 lw3_10 0.126
k12_11 lw1_11 lw2_11 0.36
k23_11 lw2_11 lw3_11 0.36
k13_11 lw1_11 lw3_11 0.126
k12_12 lw1_12 lw2_12 0.36
k23_12 lw2_12 lw3_12 0.36
k13_12 lw1_12 lw3_12 0.126
.ends channel3
