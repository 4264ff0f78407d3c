* differential_multiplier with one unit a device and every coupling drawn with its images
.subckt differential_multiplier vdd vss zp zn vcm xp_hi_f xn_hi_f yp_hi_f yn_hi_f xp_hi_r xn_hi_r yp_hi_r yn_hi_r
+ xp_lo xn_lo yp_lo yn_lo
X0 n1 xp_hi_f zp zp sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X1 n3 xn_hi_f zp zp sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X2 vdd yp_hi_f n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X3 vdd yn_hi_f n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X4 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X5 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X6 zp yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X7 zp yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X8 n1r xn_hi_r zn zn sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X9 n3r xp_hi_r zn zn sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X10 vdd yp_hi_r n1r n1r sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X11 vdd yn_hi_r n3r n3r sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X12 n2r xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X13 n4r xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X14 zn yp_lo n2r n2r sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X15 zn yn_lo n4r n4r sky130_fd_pr__nfet_g5v0d10v5 w=5.99 l=15
X16 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=17.5
X17 vdd net_20_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X18 net_20_1 net_20_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X19 net_20_2 net_20_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X20 net_20_3 vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X21 vcm net_24_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X22 net_24_1 net_24_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X23 net_24_2 net_24_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X24 net_24_3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=50
Cf0 n1 n3 14.26f
Cf1 n1 zp 2.18f
Cf2 n3 zp 2.18f
Cf3 xp_hi_f n1 3.1f
Cf4 xn_hi_f n3 3.1f
Cf5 yp_hi_f yp_lo 14.15f
Cf6 yn_hi_f yn_lo 14.15f
Cf7 n2 xn_lo 2.9f
Cf8 n4 xp_lo 2.9f
Cf9 n2 vss 2.59f
Cf10 n4 vss 2.59f
Cr0 n1r n3r 14.26f
Cr1 n1r zn 2.18f
Cr2 n3r zn 2.18f
Cr3 xn_hi_r n1r 3.1f
Cr4 xp_hi_r n3r 3.1f
Cr5 yp_hi_r yp_lo 14.15f
Cr6 yn_hi_r yn_lo 14.15f
Cr7 n2r xp_lo 2.9f
Cr8 n4r xn_lo 2.9f
Cr9 n2r vss 2.59f
Cr10 n4r vss 2.59f
Cw0 zp zn 0.8f
Cw1 xp_lo xn_lo 1.2f
Cw2 vdd vss 2.2p
Cw3 vcm vss 2.15f
Cw4 net_24_2 vss 1.4f
.ends differential_multiplier
