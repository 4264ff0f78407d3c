* stacked_multiplier with one unit a device and mirrored wiring
.subckt stacked_multiplier vdd vss z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo
X0 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X1 n3 xn_hi z z sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X2 vdd yp_hi n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X3 vdd yn_hi n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X4 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X5 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X6 z yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X7 z yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 w=9.3 l=12.5
X8 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=10
X9 vdd net_12_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X10 vcm net_12_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X11 vcm net_14_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X12 net_14_5 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=50
Cw0 n1 n3 1.426e-14
Cw1 n1 z 2.18e-15
Cw2 n3 z 2.18e-15
Cw3 n4 yp_hi 2.8e-16
Cw4 n2 yn_hi 2.8e-16
Cw5 n2 vss 2.59e-15
Cw6 n4 vss 2.59e-15
Cw7 n1 xn_lo 2.4e-16
Cw8 n3 xp_lo 2.4e-16
Cw9 xn_hi xp_lo 3.6e-16
Cw10 xp_hi xn_lo 3.6e-16
Cw11 n2 n4 14.26f
Cw12 vdd vss 2.2p
Cw13 net_12_3 vss 1.4e-15
Cw14 net_14_5 vss 1.13e-15
Cw15 n1 net_12_3 3.1e-16
Cw16 n3 net_12_3 3.1e-16
Cw17 vcm vss 2.15e-15
.ends stacked_multiplier
