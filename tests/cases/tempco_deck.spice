* tempco bench as make benches netlists it, kept for the temperature study's deck edits
xdut vdd 0 z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo stacked_multiplier
Vdd vdd 0 {vdd}
Vz z 0 {vdd/2}
Vx x 0 0
Vy y 0 0
Bxp_hi xp_hi 0 V = v(z)+v(vcm)+v(x) m=1
Bxn_hi xn_hi 0 V = v(z)+v(vcm)-v(x) m=1
Byp_hi yp_hi 0 V = v(z)+v(vcm)+v(y) m=1
Byn_hi yn_hi 0 V = v(z)+v(vcm)-v(y) m=1
Bxp_lo xp_lo 0 V = v(vcm)+v(x) m=1
Bxn_lo xn_lo 0 V = v(vcm)-v(x) m=1
Byp_lo yp_lo 0 V = v(vcm)+v(y) m=1
Byn_lo yn_lo 0 V = v(vcm)-v(y) m=1


.control
set wr_singlescale
set wr_vecnames
option temp=-40
dc vx -0.15 0.15 0.025 vy -0.15 0.15 0.025
wrdata tempco_m40c.txt v(x) v(y) i(vz) i(vdd)
option temp=27
dc vx -0.15 0.15 0.025 vy -0.15 0.15 0.025
wrdata tempco_27c.txt v(x) v(y) i(vz) i(vdd)
option temp=125
dc vx -0.15 0.15 0.025 vy -0.15 0.15 0.025
wrdata tempco_125c.txt v(x) v(y) i(vz) i(vdd)
.endc



* expanding   symbol:  stacked_multiplier.sym # of pins=12
.subckt stacked_multiplier vdd vss z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo
XM1 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 L=10 W=11.86 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 n3 xn_hi z z sky130_fd_pr__nfet_g5v0d10v5 L=10 W=11.86 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 vdd yp_hi n1 n1 sky130_fd_pr__nfet_g5v0d10v5 L=12.5 W=18.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 vdd yn_hi n3 n3 sky130_fd_pr__nfet_g5v0d10v5 L=12.5 W=18.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 n2 xn_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=11.86 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 n4 xp_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=11.86 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 z yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 L=12.5 W=18.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 z yn_lo n4 n4 sky130_fd_pr__nfet_g5v0d10v5 L=12.5 W=18.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRU1 du1 vdd vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRU2 du2 du1 vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRU3 du3 du2 vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRU4 vcm du3 vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRL1 dl1 vcm vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRL2 dl2 dl1 vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRL3 dl3 dl2 vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
XRL4 vss dl3 vss sky130_fd_pr__res_xhigh_po W=0.69 L=50 mult=1 m=1
.ends

.end
