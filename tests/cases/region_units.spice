* Cell with two units a role, numbered out of order as an extraction numbers them,
* with dummies, divider segments and a wiring capacitor, for the region bench's instance map.
.subckt stacked_multiplier vdd vss z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo
X0 z yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=0 ps=0 w=8.75 l=15.75
X2 n3 xn_hi z z sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X3 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X4 vdd yp_hi n1 n1 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X5 n3 xn_hi z z sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X6 vdd yn_hi n3 n3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X7 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X8 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=0 ps=0 w=8.75 l=17.5
X9 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X10 z yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X11 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X12 vdd yp_hi n1 n1 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X13 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X14 z yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X15 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=17.5
X16 vdd yn_hi n3 n3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X17 n4 yn_lo z n4 sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=2.5375 ps=18.08 w=8.75 l=15.75
X18 z z z vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375 pd=18.08 as=0 ps=0 w=8.75 l=17.5
X19 du vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X20 vcm du vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X21 dl vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X22 vss dl vss sky130_fd_pr__res_xhigh_po_0p69 l=100
C0 n1 vss 1.5f
.ends stacked_multiplier
