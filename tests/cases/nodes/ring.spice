* five ring nodes whose totals are 4.00, 4.10, 4.00, 4.20 and 4.05 fF
.subckt vco vdd vss n1 n2 n3 n4 n5
X0 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 n1 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 n1 n2 0.5f
Cw1 n1 vss 2.5f
Cw2 n1 vdd 1e-15
Cw3 n2 vss 3.6e-15
Cw4 n3 vss 4fF $ femto then farad
Cw5 N4 vss 4.2f
Cw6 n5 vss
+ 4.05f
Cw7 n3 n3 1f
.ends vco
