# stacked_multiplier interface

The cell takes two differential inputs, x and y, and gives a single-ended current at z that is proportional to x times y. The output z must be held at VDD/2 by the load (a virtual ground, such as the summing node of a transimpedance stage). Positive Iout leaves the cell at z, and Iout = (I1 + I3) - (I2 + I4), where I1 to I4 are the branch currents of the upper and lower halves.

## Pins

| pin | kind | level | description |
|---|---|---|---|
| vdd | supply | 3.0 to 5.0 V | supply of both halves and of the divider |
| vss | supply | 0 V | ground, the substrate ring and the lower half's floor |
| z | output | VDD/2 | current output into a virtual ground at VDD/2 |
| vcm | output | VDD/2 | common-mode reference from the res_xhigh_po divider |
| xp_hi | input | V(z) + vcm + x | gate of M1 |
| xn_hi | input | V(z) + vcm - x | gate of M3 |
| yp_hi | input | V(z) + vcm + y | gate of M5 |
| yn_hi | input | V(z) + vcm - y | gate of M7 |
| xp_lo | input | vcm + x | gate of M4 |
| xn_lo | input | vcm - x | gate of M2 |
| yp_lo | input | vcm + y | gate of M6 |
| yn_lo | input | vcm - y | gate of M8 |

x and y are single-sided deviations, so a gate pair sees a differential voltage of 2x (or 2y). The specification covers x and y from -150 to +150 mV.

## Input copies

Each input must arrive as two differential copies, one for each half, and each copy's common mode is vcm above the floor of its own half.

- The lower half sits on vss, so its copies are vcm + x and vcm - x (and the same for y).
- The upper half sits on z, so its copies are the same signal level-shifted by the output's voltage, V(z) + vcm + x and V(z) + vcm - x. With z at VDD/2 this is nominally vdd + x and vdd - x.

Every copy must come from a low-impedance driver. The bandwidth figures of both datasheets are for ideal sources on every copy, as the bandwidth benches drive them. A driver's output resistance forms a pole with the gate capacitance behind its pin, and drivers of some tens of kilohms take the bandwidth below the specification's 10 MHz. Each copy of the stacked cell drives the gate of one device, and each shared lower copy of the differential block drives the gates of two, one in each stack (Differential block).

Both halves are referred to vcm on purpose. The cell is very sensitive to a difference between the two halves' gate common modes: at 5.0 V, 1 mV of difference moves Iout(0, 0) by 3 to 10 % of full scale. When both copies are built from vcm, an error of the divider moves the common mode of both halves together. That changes the gain Km slightly but gives no offset. An error of z reaches the triode drains only through the followers' output conductance.

The divider itself is two equal strings of res_xhigh_po segments, vdd to vcm and vcm to vss, drawn interleaved with a dummy segment at each end. Its budget is part of the interface:

| budget | value |
|---|---|
| divider current, at every corner, supply and temperature | at most 2 % of the 300 uA supply limit (6 uA) |
| vcm error from the segments' mismatch, 3 sigma | at most 0.5 % of VDD (25 mV at 5.0 V) |

The sizer picks the least segment count that meets both. Four segments of 0.69 by 50 um a string draw 3.97 uA at 5.0 V with nominal resistors and 4.67 uA with low ones, and hold vcm within 0.41 % of VDD. The substrate bias of the upper string sits vcm 1 to 2 mV above VDD/2.

## Driver rail

The upper copies reach V(z) + vcm + 150 mV, which is 150 mV above vdd when z sits at VDD/2. The driver of xp_hi, xn_hi, yp_hi and yn_hi therefore needs a supply rail above vdd, by at least 150 mV plus its own output headroom. There is no room to lower these copies instead: at 3.0 V ss -40 C the triode margin of the upper half is already the binding limit.

## Parallel reference

We keep the parallel fully differential multiplier of Fig. 1(a) in "A Current-Reused Low-Power Four-Quadrant Multiplier with Single-Ended Current Output" (Section II.A) beside the stacked cell, so that the two can be compared on the same benches. The cell `parallel_reference` holds the same eight devices and the same res_xhigh_po divider as the stacked cell, with both subcircuits standing on vss. M1 and M3 feed io1 through the followers M5 and M7, and M2 and M4 feed io2 through M6 and M8. Every body is tied to its own source. The reference exists only as a schematic, sized from `design/reference_sizes.toml` (the Makefile's `REFERENCE_SIZES`), and has no layout.

| pin | kind | level | description |
|---|---|---|---|
| vdd | supply | 3.0 to 5.0 V | supply of the divider |
| vss | supply | 0 V | ground and the sources of M1 to M4 |
| io1 | output | VDD/2 | drains of M5 and M7, the branch currents I1 and I3 |
| io2 | output | VDD/2 | drains of M6 and M8, the branch currents I2 and I4 |
| vcm | output | VDD/2 | common-mode reference from the divider |
| xp_lo | input | vcm + x | gates of M1 and M4 |
| xn_lo | input | vcm - x | gates of M2 and M3 |
| yp_lo | input | vcm + y | gates of M5 and M6 |
| yn_lo | input | vcm - y | gates of M7 and M8 |

All four branches stand on vss, so the reference needs only the lower copies of x and y, and the two gates that take the same copy share one net.

Each output must be held at VDD/2 by a load that feeds it from VDD, such as the summing node of a transimpedance stage or the paper's resistive load. In the benches each output goes into an ideal VDD/2 source (Vio1 and Vio2), so every branch sees the bias of the stacked cell's lower half, and Km, the margins and the linearity of the two cells can be set side by side.

Iout is the current flowing into io1 less the current flowing into io2, which is (I1 + I3) - (I2 + I4). This gives Km the same positive sign as the stacked cell. Note that ngspice counts a source's current positive into its plus node, so the benches take Iout as i(vio2) - i(vio1).

The branch currents reach the reference through its outputs, so its supply current is the current from vdd (the divider's alone) plus the currents into io1 and io2. The transfer bench reports the largest of that sum over the 13x13 grid. It counts all four branches, where the stacked cell's supply counts only the two of its upper half, which is the saving that Section II.C of the paper claims for the stacked cell.

The reference's testbenches (`reference_transfer`, `reference_region`, `reference_offset` and `reference_bandwidth`, built by `make reference-schematics reference-benches`) run only through `signoff sim signoff/parallel_reference.toml BENCH --schematic --out build/...`. Its rows in `signoff/parallel_reference.rows.toml` are the stacked cell's rows under the names `reference_NAME`, written by `python -m dramul.reference_rows`, without the temperature and area rows, for which the reference has no bench. Because the configuration includes the locked limits as well, signoff reports the stacked cell's own rows as not measured, and `signoff sim` exits with 1 even when every reference row is met. Read the figures from `spec/values.csv` of the run instead of the exit code.

## Differential block

`differential_multiplier` gives the product as two currents of opposite sign. It holds the forward stack of Fig. 2 with its mid node on zp (M1F to M8F, the stacked cell's devices) and the reversed stack on zn (M1R to M8R), which is the same stack with its x copies exchanged in both halves. Section II.C of the paper notes that the reversed order reverses the output current, so Id = I(zp) - I(zn) = 2 Km x y, with Km one stack's gain. One res_xhigh_po divider gives vcm for both stacks. Each output's current is counted positive where it leaves the block, as z's is in the stacked cell, and both outputs must be held at VDD/2 by their loads.

| pin | kind | level | description |
|---|---|---|---|
| vdd | supply | 3.0 to 5.0 V | supply of both stacks and of the divider |
| vss | supply | 0 V | ground, the lower halves' floor |
| zp | output | VDD/2 | forward stack's current output into a virtual ground |
| zn | output | VDD/2 | reversed stack's current output into a virtual ground |
| vcm | output | VDD/2 | common-mode reference from the divider |
| xp_hi_f | input | V(zp) + vcm + x | gate of M1F |
| xn_hi_f | input | V(zp) + vcm - x | gate of M3F |
| yp_hi_f | input | V(zp) + vcm + y | gate of M5F |
| yn_hi_f | input | V(zp) + vcm - y | gate of M7F |
| xp_hi_r | input | V(zn) + vcm + x | gate of M3R |
| xn_hi_r | input | V(zn) + vcm - x | gate of M1R |
| yp_hi_r | input | V(zn) + vcm + y | gate of M5R |
| yn_hi_r | input | V(zn) + vcm - y | gate of M7R |
| xp_lo | input | vcm + x | gates of M4F and M2R |
| xn_lo | input | vcm - x | gates of M2F and M4R |
| yp_lo | input | vcm + y | gates of M6F and M6R |
| yn_lo | input | vcm - y | gates of M8F and M8R |

Both lower halves stand on vss, so the four lower copies are shared. Each upper half stands on its own output, so each stack takes its own four upper copies built on that output's voltage. Shared upper copies would put any difference between the two virtual grounds onto one upper half's gate common mode, at 3 to 10 % of a stack's full scale per millivolt. With the block's own copies, zn held 1 mV above zp moves Id(0, 0) by 0.005 % of full scale at tt, 5.0 V, 27 C and by 0.009 % at sf, 5.0 V, 125 C, while copies shared on V(zp) give 2.2 % and 2.5 % (tests/test_differential_runs.py, `test_one_millivolt_between_outputs_keeps_the_offset_small`). The driver rail of the upper copies is that of the stacked cell, 150 mV above vdd plus the driver's own headroom.

The block draws its supply through both upper halves and the divider. Its benches (`differential_transfer`, `differential_region`, `differential_offset`, `differential_bandwidth` and `differential_tempco`, built by `make differential-schematics differential-benches`) hold zp and zn each with an ideal VDD/2 source and take Id as i(vzp) - i(vzn). The transfer bench also fits each output alone (k1_ua_per_v2 and k2_ua_per_v2) and prints kd_balance = Kd / (abs(K1) + abs(K2)), which is 1 for a sound block, near 0 with the reversed stack uncrossed and -1 with the outputs swapped. The offset bench also prints the output common mode (I(zp) + I(zn)) / 2 at x = y = 0 as common_mode_pct.
