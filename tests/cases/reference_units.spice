* Parallel reference with two units a role, numbered out of order as an extraction numbers them,
* with dummies, one unit written drain to source, divider segments and a wiring capacitor.
.subckt parallel_reference vdd vss io1 io2 vcm xp_lo xn_lo yp_lo yn_lo
X0 io2 yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=0 ps=0 w=5.93 l=10
X2 n3 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X3 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X4 io1 yp_lo n1 n1 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X5 n3 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X6 io1 yn_lo n3 n3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X7 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X8 io1 io1 io1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=0 ps=0 w=9.3 l=12.5
X9 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X10 io2 yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X11 n1 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X12 io1 yp_lo n1 n1 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X13 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X14 n2 yp_lo io2 n2 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X15 n1 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=1.72 ps=12.44 w=5.93 l=10
X16 io1 yn_lo n3 n3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X17 io2 yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 ad=2.70 pd=19.18 as=2.70 ps=19.18 w=9.3 l=12.5
X18 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.72 pd=12.44 as=0 ps=0 w=5.93 l=10
X19 du vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X20 vcm du vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X21 dl vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X22 vss dl vss sky130_fd_pr__res_xhigh_po_0p69 l=100
C0 n1 vss 1.5f
.ends parallel_reference
