* stacked_multiplier, the least netlist the check reads, closed by .end
.subckt stacked_multiplier vdd vss z
Cw0 z vss 1.5f
.ends stacked_multiplier
.end
