* stacked_multiplier as rc extraction writes it, with nets split into pieces NET__N joined by wiring resistors
.subckt stacked_multiplier vdd vss z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo
X0 n1__1 xp_hi z__2 z__2 sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X1 n3 xn_hi__1 z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X2 vdd yp_hi n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X3 vdd yn_hi n3__2 n3__2 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X4 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X5 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X6 z yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X7 z yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X8 vdd net_12_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X9 vcm net_12_3__1 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
R0 n1 n1__1 12.5
R1 n3 n3__2 12.5
R2 z z__2 3.1
R3 xn_hi xn_hi__1 8.0
R4 net_12_3 net_12_3__1 0.4
Cw0 n1__1 z 1.0e-15
Cw1 n1 z__2 1.18e-15
Cw2 n3 z 1.5e-15
Cw3 n3__2 z__2 0.68f
Cw4 n1 n3__2 7.13e-15
Cw5 n1__1 n3 7.13e-15
Cw6 n1 n1__1 5.0e-16
Cw7 n4 yp_hi 2.8e-16
Cw8 n2 yn_hi 2.8e-16
Cw9 net_12_3 vss 7.0e-16
Cw10 net_12_3__1 vss 7.0e-16
Cw11 xn_hi__1 z 4.0e-16
Cw12 xp_hi z 4.0e-16
.ends stacked_multiplier
