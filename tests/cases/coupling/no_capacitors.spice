* stacked_multiplier extracted without parasitics
.subckt stacked_multiplier vdd vss z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo
X0 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X1 n3 xn_hi z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X2 vdd yp_hi n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X3 vdd yn_hi n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
.ends stacked_multiplier
