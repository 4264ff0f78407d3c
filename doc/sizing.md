# Sizing

`make sizes` solves the widths, lengths and finger counts of M1 to M8 and the divider segments from the device tables, the locked limits and the guard bands, and writes build/sizing/sizes.toml. design/sizes.toml is that file, committed, and the `[[rebuilt]]` entry of the sign-off configuration fails CI when the sizer no longer reproduces it. The sizer also writes build/sizing/prediction.csv, with every predicted figure at each of the 63 corner, supply and temperature points, and build/sizing/candidates.csv, with every candidate and its slack on each row.

The sizer takes the cell as an input (a dramul.cell.Cell), and the same search on the same table model sizes the parallel reference of Fig. 1(a), against which the stacked cell's power saving is measured. `make reference-sizes` writes build/sizing/reference_sizes.toml, with reference_prediction.csv, reference_candidates.csv and reference_misses.csv beside it, and design/reference_sizes.toml is that file, committed and held equal by a second `[[rebuilt]]` entry (Parallel reference, below).

## Sizes

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| M1 to M4 | triode | 11.86 | 10 | 2 | 5.93 |
| M5 to M8 | follower | 18.6 | 12.5 | 2 | 9.3 |
| RU1 to RU4, RL1 to RL4 | divider segment | 0.69 | 50 | | |

The follower-to-triode W/L ratio is 1.255. Two rows bind. The triode margin at fs, 3.0 V, -40 C bounds the ratio (61.4 mV predicted against 50 mV and its 10 mV band), and the offset at sf, 5.0 V, 125 C sets the width (mean +/- 3 sigma of -7.65 to +7.65 %, within 10 % with its 30 % band). The supply current peaks at 273 uA (sf, 5.0 V, -40 C), the follower margin stays above 590 mV and the linearity under 1.8 %. The predicted cell area is 14,218 um2, against 17,923 um2 for the first cut.

## Branch solve

Each branch is a triode device under a follower. Both halves sit on VDD/2 with every body on its own source, so seen from its own floor each branch is the same in either half: the triode's gate at vcm + x, the follower's gate at vcm + y and its drain at VDD/2. The node v between them is where the two currents meet,

    Wt Jt(vcm + x, v) = Wf Jf(vcm + y - v, VDD/2 - v)

with J the table's ID/W at (Vgs, Vds). VDD/2 falls on the tables' 25 mV grid at 3.0, 3.3 and 5.0 V, and so do x and y. The triode then moves along one row of its table, and the follower along a diagonal, because its Vds - Vgs is -y whatever v is. We bisect over the grid intervals between the floor and VDD/2 (seven halvings), and take the root of the straight lines between the two grid points of the last interval. That is the exact root of the linear interpolant, for all 169 input points at all 63 conditions in one set of numpy arrays, in about 10 ms a candidate.

A finger width between two table widths takes a straight line between them. The kit's width bins meet at 5 and 7 um, and Vth falls by about 6 mV from 5 to 7 um and is flat above, so the tables hold 5, 7, 8.75 and 12.5 um. Without the 7 um entry the triode margin of a 5.93 um finger read 3 mV low.

The generator draws a finger width that is an odd multiple of 5 nm 5 nm wider, because Magic rounds each half up to the grid. The search therefore steps the finger width by 10 nm.

## Figures

At each condition the four branches give

    Iout(x, y) = B(x, y) + B(-x, -y) - B(-x, y) - B(x, -y)
    supply = max over the grid of B(x, y) + B(-x, -y), plus the divider current

The terms come from the cell's transistor table (dramul.sizing.routes). Each triode and the follower whose source is its drain form a branch, the signs of x and y are those of the gate copies (xp or xn, yp or yn), and the branch must span VDD/2 with each body on its source, which is the branch the solve finds. The branch's current reaches the output through its triode where the triode's source is an output net (M1 and M3 of the stacked cell) and through its follower otherwise. With one output Iout is the current that leaves it, and with two it is the current into the first less that into the second. The supply carries the branches of the cell's supply halves, the upper half of the stacked cell and all four branches of the reference, whose outputs a load feeds from VDD:

    supply (reference) = max over the grid of B(x, y) + B(-x, -y) + B(-x, y) + B(x, -y), plus the divider current

Iout, Km, linearity, feedthrough, the margins and the offset are therefore the same for both cells at the same sizes, and only the supply and the bandwidth differ.

Km is the least-squares fit of Iout = Km x y over the grid, full scale is Km (150 mV)^2, and linearity and both feedthroughs follow the transfer bench's definitions. The triode margin is the table's (Vgs - Vth) - Vds at the solved node and the follower margin its Vds - Vdsat, each the least over the four branches at the corners of the input square, which is where the region bench measures them.

### Offset

The kit's only mismatch term for this device is an AGAUSS draw in each instance's delvto, and delvto is not a gate step. A threshold step also moves the model's mobility degradation, so the current changes by rho gm per volt of threshold, where a gate step gives gm. `make sizes` measures rho on the tables' grid at 50 mV, from two DC sweeps a process and temperature with the kit's process term of the threshold stepped by +/-5 mV, the step read back from the model's own vth. rho is 1.01 to 1.06 for the followers in saturation and rises to 1.26 for a triode device at 5.0 V, 125 C.

With the node free to move, a threshold step on one device of a branch moves the branch current by

    dB/dVt(triode)   = -rho_t gm_t (gm_f + gds_f) / (gds_t + gm_f + gds_f)
    dB/dVt(follower) = -rho_f gm_f gds_t / (gds_t + gm_f + gds_f)

and with sigma_Vt = A / sqrt(W L) for each device, independent in the four branches,

    sigma(Iout(0, 0)) = 2 sqrt((dB/dVt(triode) sigma_t)^2 + (dB/dVt(follower) sigma_f)^2)

The offset bench divides each sample's Iout(0, 0) by a full scale from the four corners of the input square alone, so the prediction does the same. A comes from one fixed-seed mismatch run (seed 1) of 500 copies at each of three geometries, L/W = 10/5, 17.5/8.75 and 20/12.5 um, fitted to sigma = A / sqrt(W L). The run gave 8.46, 7.96 and 7.87 mV um at the three geometries and A = 8.28 mV um, against the kit's 8.2 mV um. The nominal cell is symmetric, so the predicted mean is zero and the row's figure is +/-3 sigma.

### Bandwidth

Each branch is taken as one node: conductance gds_t + gm_f + gds_f, the follower's whole Cgg to its gate (its body is on its source) and half the triode's Cgg to ground. The upper half hands z the triode's current and the lower half the follower's channel current, and Iout / y at x = +/-100 mV is the difference of the two branches of each half. The bandwidth is the first frequency, on the bench's sweep of 1 kHz to 1 GHz at 50 points a decade, at which the response leaves +/-3 dB of its first value, or 1 GHz. This model leaves out the triodes' drain capacitance to z, which lifts the measured response out of the band near 300 MHz, so it is far optimistic. The row's limit is 10 MHz and its band is 90 %.

Every branch of the reference hands its output the follower's channel current. At DC the two currents are equal, but as the follower's source follows its gate through Cgg the channel current falls, so the reference's response rolls off where the stacked cell's stays flat: at the stacked cell's sizes the model gives the reference 33.1 MHz at slow, 3.0 V, 125 C, against the top of the sweep for the stacked cell.

### Area

The cell area comes from the assembly's own placement arithmetic in dramul/placement.py (units, wells, divider and substrate ring, the same functions that layout/assemble.py draws from), without drawing. The unit outlines follow the rules of the kit generator's mos_draw (diffusion extension 0.29 um, diffusion to tap 0.38 um, gate poly to tap 0.38 um, poly contact 0.275 um past the gate, 0.17 um contacts with 0.06 um surround). The divider segment's box, 0.29 um past its poly at the sides and 2.28 um past its body at the ends, was measured once on the drawn cell. The estimate equals the drawn boundary to 1 nm for the two sizes cases and the committed sizes, so it is well inside the 2 % asked of it. The reference has no layout, and its area is the same arithmetic on the same unit arrays, only an estimate for ordering its candidates.

## Search

The search first finds which rows bind, at L = 15 um for both devices and 8.75 um fingers.

1. Every width is doubled. A row whose worst figure moves by more than 5 % of its logarithm is a scale row, with the exponent seen: the supply current (+0.99) and the offset (-0.50). The others are ratio rows.
2. The follower-to-triode ratio is scanned from 0.6 to 2.8 in 40 steps. The ratio rows hold from 1.00 (linearity and bandwidth below that) to 1.271, where the triode margin closes the range.
3. For each of the 25 pairs of table lengths, each scale row's worst figure is taken as value times k^exponent, and the least width scale k that keeps them all is found. The offset sets it at every pair where one exists. The three pairs of a 10 um follower under a triode device of 15 um or less draw more than the supply row allows at the width that the offset needs, and drop out. A triode finger below the tables' 5 um is raised to 5 um.
4. For each pair and each finger count (2 or 4), the triode finger at that width is rounded up to 10 nm, and the largest follower finger that keeps the ratio rows is found by bisection on the 10 nm grid.

The candidate list then takes, at each point found, five triode fingers from the least width up to 10 % above it, each with the follower finger at the largest ratio and 1.5 % below it, finger widths inside the tables' 5 to 12.5 um. That is 360 candidates at the committed limits and bands, of which 220 keep every binding row inside its limit by its guard band. Each is solved at all 63 conditions.

The least cell area wins. Areas equal to 0.1 um2 go to the larger gate area, which lowers the offset at no cost in area, and then to the shorter triode length, shorter follower length, fewer fingers and narrower fingers, in that order. Equal areas are common, because the divider or the taller array sets the cell's height. Where no candidate is feasible the sizer stops and names the row that blocks every candidate, or the row that blocks most of them, with the closest figure it saw. That holds for the stacked cell. The reference gates nothing and must still be sized, so its search goes on as the next section says.

### Divider

The divider keeps 0.69 um segments 50 um long, and the segment count a string is the least that meets the current and vcm budgets of the interface notes (Input copies). 3 sigma of vcm is taken as 3 sqrt(2) sigma_seg / (4 sqrt(n)) of VDD for n segments of relative sigma sigma_seg a string. The kit's res_xhigh_po is simulated for strings of 1 to 8 segments a half at nominal, low and high resistance, and the mismatch run above holds 200 segments, which gave 0.77 % a segment. Four segments draw 4.67 uA at 5.0 V with low resistance, three would draw 6.23 uA, and the vcm budget alone would allow three. The kit's res_xhigh_po model puts its temperature coefficient on a resistor that ngspice evaluates as a behavioural source, so the divider current does not change with temperature in these runs. The upper string's substrate bias moves vcm 1 to 2 mV above VDD/2, which the solve leaves out.

## Parallel reference

`make reference-sizes` runs `python -m dramul.search --cell parallel_reference`: the same rows, limits, guard bands, corners, tables, offset estimate and divider as the stacked cell, with the cell's own supply and bandwidth (Figures). Its search differs from the stacked cell's in three places, each where a row can't be kept, and in each the stacked cell's search is unchanged.

1. A ratio row that no ratio of the scan keeps at the middle lengths is left out of the locating step, and the ratio range is the one that keeps the other ratio rows (if several rows miss, the ratio that misses the fewest by the least decides which are kept). The stacked cell stops there.
2. A pair of lengths whose scale rows conflict, the least width that some need lying above the largest that others allow, keeps a point at the end of the conflict that misses fewer rows by less, from the rows' power laws: at the cap, with the finger rounded down and the five width steps taken downwards, or at the least width as usual. The stacked cell drops such a pair.
3. With no feasible candidate, the one that misses the fewest rows wins, then the one whose largest miss, as a fraction of the row's limit past it with its band, is least, then the usual order. The search prints each missed row as a `MISSES` line with its figure and the closest any candidate came, names the rows in the header of reference_sizes.toml and writes the figures to build/sizing/reference_misses.csv.

The candidate list keeps its fixed steps, five triode fingers and two follower fingers a located point, so it can hold at most 10 candidates for each of the 25 pairs of lengths and 2 finger counts. The points that step 2 adds are the only ones beyond the stacked cell's rule.

At the stacked cell's sizes the reference draws 538.4 uA at sf, 5.0 V, -40 C, where the stacked cell draws 273.0 uA, so the supply row caps its W/L at about half. The offset depends on the gate area alone and still needs the stacked cell's, so the search moves to longer devices, and their capacitance brings the bandwidth down. The figures below are from `make reference-sizes WORKERS=2` at commit b87e858, from an empty build/sizing (the `MISSES` line of its output, build/sizing/reference_misses.csv and reference_prediction.csv), and design/reference_sizes.toml is its output.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| M1 to M4 | triode | 11 | 17.5 | 2 | 5.5 |
| M5 to M8 | follower | 13.88 | 17.5 | 2 | 6.94 |
| RU1 to RU4, RL1 to RL4 | divider segment | 0.69 | 50 | | |

The follower-to-triode W/L ratio is 1.262. Of 233 candidates none keeps every row with its band, because none keeps the bandwidth row's. The chosen sizes keep every other row and miss only that one.

| row | worst predicted | with its band | limit | where | |
|---|---|---|---|---|---|
| supply_current | 288.1 uA | 293.9 uA | at most 300 uA | slow_nmos_fast_pmos, 5.0 V, -40 C | binds |
| offset, mean +/- 3 sigma | -7.00 / +7.00 % | -9.10 / +9.10 % | -10 to +10 % | slow_nmos_fast_pmos, 5.0 V, 125 C | binds |
| triode_margin | 61.55 mV | 51.55 mV | at least 50 mV | fast_nmos_slow_pmos, 3.0 V, -40 C | binds the ratio |
| follower_margin | 590.0 mV | 580.0 mV | at least 50 mV | slow_nmos_fast_pmos, 3.0 V, 125 C | |
| linearity | 1.72 % | 2.02 % | at most 3 % | fast, 3.0 V, 27 C | |
| bandwidth | 12.59 MHz | 1.26 MHz | at least 10 MHz | slow, 3.0 V, 125 C | missed, 87.4 % of the limit past it |

The bandwidth row is missed with its 90 % band only: 12.59 MHz is above the 10 MHz limit, but the band asks for 100 MHz. That band was set for the stacked cell, whose model stays flat where its benches leave the band upwards, while the reference's model rolls off. The reference's own bandwidth bench on its schematic, in the `make reference` run of commit 0d27afe, gives at least 17.67 MHz at every point (fs, 3.0 V, 125 C the least), so the row itself holds there (Stacked cell against the parallel reference). The closest any candidate came to the band is 38.02 MHz (fs, 3.0 V, 125 C), with the triode at 10/10 um and the follower at 12.46/10 um, which misses the supply and the offset rows as well. The widest bandwidth comes from the shortest devices, and supply and offset together need long ones, so no candidate of the list keeps all three. The reference's Km at tt, 27 C is 124.2 uA/V2 at 3.3 V and 109.6 uA/V2 at 5.0 V, its divider draws at most 4.67 uA and its estimated area is 18,177 um2.

## Guard bands

design/guard_bands.toml holds one band a binding row, each with its reason, as an absolute amount in the row's unit or a fraction of the predicted figure. A band moves the prediction towards the limit: a supply of 294.2 uA fails the 300 uA row with its 2 % band, and 294.1 uA passes. `make verify-sizes` grows a band where the schematic's figure is worse than the prediction by more than the band, to 1.25 times what it saw, and writes the round into the band's history.

## Worked example: fs, 3.0 V, -40 C

This is where the triode margin binds. vcm is 1.5 V, grid index 60. At x = -150 mV and y = +150 mV the triode's gate is at 1.35 V and the follower's at 1.65 V with its drain at 1.5 V. The bisection closes on the interval from 350 to 375 mV, and the currents meet 38 % of the way along it, at v = 359.5 mV and 14.52 uA. The triode's table Vth there gives (1.35 V - Vth) - 0.3595 V = 61.4 mV, the least over the four corner branches. At the centre the node is at 183.2 mV with 16.57 uA a branch, and the triode's gds (66.5 uS) and the follower's gm (80.6 uS) give dB/dVt of -21.0 uA/V for the triode and -36.8 uA/V for the follower (rho 1.03 and 1.01). With sigma_Vt of 0.76 and 0.54 mV, sigma(Iout(0, 0)) is 51 nA, or 0.60 % of the 8.59 uA full scale. The supply peaks at x = y = +150 mV, where the upper half's branches carry 26.17 and 9.13 uA, and with the divider's 2.38 uA it is 37.7 uA. Km is 377.5 uA/V2.

## Sizing check

`make verify-sizes` runs outside CI. It sizes, renders and netlists the schematic and benches from the sizer's output, and runs `signoff sim signoff/stacked_multiplier.toml BENCH --schematic` once a bench, with 40 mismatch samples for the offset bench, at every corner, supply and temperature. It reads the row figures from the spec/values.csv that signoff leaves (and Km from each transfer run's printed figures), and writes build/sizing/report.md with predicted against simulated figures for every row and the largest error of each. A band that grows sends the check back to the sizer, for at most three rounds.

`make differential-verify-sizes` runs the same check on the differential block, with signoff/differential_multiplier.toml, the block's own limits and design/differential_guard_bands.toml, and writes build/sizing/differential_report.md with its rounds under build/sizing/differential_verify. It never reads or grows design/guard_bands.toml. The block has one binding row more than the stacked cell, output_balance (kd_balance of the transfer post, at least 0.99). The sizer has no figure for it, because its model gives both outputs equal and opposite halves of the product, so the balance is 1 by construction. The row is therefore read on the schematic alone, the report says so, and it never grows a band.

## Sizing check result

`make verify-sizes WORKERS=8` at commit ae6fc5b ran one round in 175 s and grew no band (build/sizing/report.md). Every binding row's prediction is set against `signoff sim --schematic` at all 63 points, with 40 samples for the offset. `make verify-sizes WORKERS=2` at commit 0521ece, after the check learned to take other cells, wrote the same report path with the same figures in one round of 530 s, while other runs shared the machine.

| row | worst predicted | worst on the schematic | where |
|---|---|---|---|
| supply_current | 273.0 uA | 272.8 uA | slow_nmos_fast_pmos, 5.0 V, -40 C |
| triode_margin | 61.4 mV | 64.3 mV | fast_nmos_slow_pmos, 3.0 V, -40 C |
| follower_margin | 591.8 mV | 591.7 mV | slow_nmos_fast_pmos, 3.0 V, 125 C |
| linearity | 1.72 % | 1.70 % | fast, 3.0 V, 27 C |
| offset, mean - 3 sigma | -7.65 % | -7.84 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| offset, mean + 3 sigma | +7.65 % | +7.25 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| bandwidth | 1000 MHz (top of sweep) | 574.8 MHz | fast_nmos_slow_pmos, 3.0 V, 125 C |

The largest errors of the table model against the schematic over all 63 points meet every aim:

| figure | largest error | aim |
|---|---|---|
| supply current | 0.46 % | 2 % |
| Km | 0.37 % | 2 % |
| triode margin | 3.8 mV | 10 mV |
| follower margin | 3.3 mV | 10 mV |
| offset sigma | a factor of 1.02 | a factor of 1.3 |

The bandwidth model has no aim and misses by far, as its section says, which the row's 90 % band absorbs. Note that the sizing check runs on the schematic. On the extracted cell of that time the offset read -8.29 / +9.28 % and the bandwidth 125.3 MHz at the same corner (the CI job at commit 7c0243c, before the channel was balanced), so the offset's 30 % band is what kept the extracted cell inside its row. The balanced channel reads -5.91 / +7.41 % and 754.3 MHz (design notes, Sign-off). A first run of the check read the offset's two ends in spec/values.csv as if they were samples and grew the offset band to 4.03. That was a fault of the check, mended before the run above, and tests/test_verify.py now reads a copy of those lines.

## Differential block sizing check result

`make differential-verify-sizes WORKERS=2` at commit 0521ece sized the block to its committed sizes (triode 11/17.5 um and follower 11.98/15 um, two fingers each, ratio 1.271, four divider segments a string), so design/differential_sizes.toml did not change. It then ran every bench of the block on the sized schematic at all 63 points, the offset with 40 samples at every corner (2,520 runs), in one round (build/sizing/differential_verify/round1) that grew no band, and wrote build/sizing/differential_report.md in 414 s with two workers. A run with one worker at an earlier commit, whose history was lost when its session's machine was shut down, took 756 s and gave the same figures. Every binding row holds on the schematic at all 63 points.

A still earlier run of the check, in the same lost history, stopped at the region bench, because the region post read the instance line of the cell alone, and xschem wraps the block's 17 pins onto a `+` continuation line. The post now joins continuation lines (tests/test_differential.py), and every figure of this run in the two tables below equals, to the digits shown, those of the three separate `signoff sim` runs that stood in for the check then.

| row | worst predicted | worst on the schematic | where |
|---|---|---|---|
| supply_current | 289.2 uA | 289.1 uA | slow_nmos_fast_pmos, 5.0 V, -40 C |
| triode_margin | 61.6 mV | 63.8 mV | fast_nmos_slow_pmos, 3.0 V, -40 C |
| follower_margin | 583.8 mV | 585.2 mV | slow_nmos_fast_pmos, 3.0 V, 125 C |
| linearity | 1.69 % | 1.67 % | fast_nmos_slow_pmos, 3.3 V, -40 C |
| output_balance | not modelled | 1 (to six digits) | every point |
| x_feedthrough | 0 (symmetric) | 1.9e-8 % | fast, 5.0 V, 125 C |
| y_feedthrough | 0 (symmetric) | 1.1e-8 % | slow, 5.0 V, 125 C |
| offset, mean - 3 sigma | -5.51 % | -5.77 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| offset, mean + 3 sigma | +5.51 % | +5.30 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| bandwidth | 1000 MHz (top of sweep) | 305.5 MHz | fast_nmos_slow_pmos, 3.0 V, 125 C |

The table model meets every aim on the block as well:

| figure | largest error | aim |
|---|---|---|
| supply current | 0.65 % | 2 % |
| Km | 0.24 % | 2 % |
| triode margin | 3.4 mV | 10 mV |
| follower margin | 1.6 mV | 10 mV |
| offset sigma | a factor of 1.006 | a factor of 1.3 |

The bandwidth is again the row the model misses by most, 1000 MHz predicted against 305.5 MHz on the schematic, which is well inside its 90 % band. The stacked cell's schematic reads 574.8 MHz at the same corner.

The stretch row k_temperature_ratio is missed at every one of its 21 points in one run of the tempco bench on the schematic at commit 0521ece (`signoff sim signoff/differential_multiplier.toml tempco --schematic --out build/sizing/verify_tempco`). The worst ratio is 2.644 at fast_nmos_slow_pmos, 3.3 V, where Kd falls from 393.2 uA/V2 at -40 C to 148.7 uA/V2 at 125 C, against a limit of 1.5. The offset bench's stretch rows, which signoff reads at the typical corner alone, hold in the check's offset run (build/sizing/differential_verify/round1/offset: common mode -2.85 to +2.82 %, feedthrough under mismatch within +/-0.63 %).

## Run time

Measured on this machine (8 cores, shared), from an empty build/sizing with the tables in place.

| command | candidates | ngspice runs | wall | CPU |
|---|---|---|---|---|
| `make sizes WORKERS=2` | 360 | 40 | 16.1 s | 27.6 s |
| `make sizes WORKERS=8` | 360 | 40 | 10.6 s | 30.2 s |
| `make reference-sizes WORKERS=2` | 233 | 40 | 14.2 s | 23.3 s |

Of the 16.1 s of `make sizes WORKERS=2`, the kit figures (40 ngspice runs) take 9.4 s wall and 16.7 s of ngspice CPU with two workers. The search takes 6.3 s, and its locating step runs in one process.

`make reference-sizes WORKERS=2` was measured at commit b87e858 from an empty build/sizing after `make tables`, while other work shared the machine (load average about 2.5). Right after it, `make sizes WORKERS=2` took 13.4 s wall (23.1 s CPU) under the same load, and two more pairs of runs gave 13.0 to 15.7 s for each target. Of the 14.2 s, the kit figures take 8.5 s and the reference's search 5.1 s, against 4.5 s for the stacked cell's search in the run after it.
