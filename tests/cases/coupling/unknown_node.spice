* stacked_multiplier with a capacitor to n5, which is no net of the cell
.subckt stacked_multiplier vdd vss z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo
X0 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X1 n3 xn_hi z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
Cw0 n1 n3 1.426e-14
Cw1 n1 n5 2.18e-15
.ends stacked_multiplier
