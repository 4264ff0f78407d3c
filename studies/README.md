# Multiplier studies

These are short ngspice studies of the stacked four-quadrant multiplier. They start from the early sizes, with the triode devices M1 to M4 at W/L = 10/10 um and the followers M5 to M8 at 10/5 um. Through follower_length and scaled_first_cut they lead to the first cut now in design/sizes.toml, which has the triode devices at 17.5/17.5 um and the followers at 17.5/15.75 um. That is the 10/10 and 10/9 pair scaled by s = 1.75. Every device is drawn as two fingers (nf = 2) at every size, and the studies ran these sizes:

| study | triode W/L (um) | follower W/L (um) |
|---|---|---|
| first_cut, follower_gradient, offset_corners | 10/10 | 10/5 |
| follower_length | 10/10 | 10/5 to 10/9 |
| offset_first_cut | 10/10 | 10/9 |
| scaled_first_cut | 15/15, 17.5/17.5 and 20/20 | 15/13.5, 17.5/15.75 and 20/18 |
| placement_gradient (read from design/sizes.toml), vcm_error | 17.5/17.5 | 17.5/15.75 |

Each testbench holds z at VDD/2 and vcm at an ideal VDD/2 (vcm_error moves it), and builds the eight gate copies from the bench's x and y with behavioural sources. A 1.16 Mohm resistor from vdd to vss stands in for the divider, so that the supply figure includes its current. One nested DC sweep covers the 13x13 grid (x and y from -150 to +150 mV in 25 mV steps). Km is the least-squares fit of Iout = Km x y with no offset term, full scale is Km (150 mV)^2, and every percentage is of that full scale.

The shared code is in bench.py. Every run gets its own folder under the study's runs/ (git-ignored) with its deck, .spiceinit, log and grid data, and at most two ngspice processes run at once. Each study writes its table to results.md in its folder.

```
make -C studies/first_cut
make -C studies/follower_gradient
make -C studies/offset_corners
make -C studies/follower_length
make -C studies/offset_first_cut
make -C studies/scaled_first_cut
make -C studies/placement_gradient
make -C studies/vcm_error
```

`make -B` forces a rerun, and `make clean` removes the runs.

## Model loading

The decks load `libs.tech/combined/continuous/sky130.lib.spice` with the section named after the corner. On this machine that takes about 1 s a deck, not 0.15 s. Note that the kit's `ngbehavior=hsa` and `ng_nomodcheck` must be set in .spiceinit because they act while the netlist is read. The device probes are `@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]` and so on, and for that reason the devices are placed at the top level of the deck rather than inside a cell subcircuit.

Mismatch is enabled by the `*_mm` sections (tt_mm, ff_mm and so on), which set MC_MM_SWITCH=1 on top of the corner's own parameter file. The draw is an AGAUSS term in each instance's delvto, with sigma 8.2 mV/sqrt(L W) in um (0.82 mV for a triode device and 1.16 mV for a follower at the early sizes, 0.469 mV and 0.494 mV at the first cut). The draws are made while the netlist is parsed. A `set rndseed` in .spiceinit or in the control block did not repeat from run to run here, so the decks use `.options seed=N`, which does.

## Early sizes (first_cut)

Five decks were run at the early sizes, one for each condition below with the region operating points at the four corners of the input square, plus one 5.0 V tt 27 C deck with single-finger triode devices.

| corner | VDD (V) | T (C) | supply (uA) | Km (uA/V2) | full scale (uA) | linearity (%) | triode margin (mV) | follower margin (mV) | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.0 | 27 | 192.4 | 265.3 | 5.970 | 0.41 | 704 | 880 | l10_tt_5v_27c |
| ff | 5.0 | -40 | 270.5 | 412.7 | 9.286 | 0.45 | 668 | 953 | l10_ff_5v_-40c |
| ss | 3.0 | -40 | 40.5 | 432.1 | 9.723 | 2.00 | 3 | 809 | l10_ss_3v_-40c |
| tt | 3.3 | 27 | 53.5 | 291.5 | 6.560 | 0.24 | 171 | 736 | l10_tt_3.3v_27c |

The least margins are always at M1 or M5 at x = -150 mV, y = +150 mV. The triode margin is (Vgs - Vth) - Vds and the follower margin Vds - Vdsat, both from the device's own operating point.

The earlier figure of 189 uA at 5.0 V tt 27 C agrees only if it left out the divider. The divider carries 4.31 uA, so the cell alone draws 188.1 uA. With single 10 um triode fingers (l10_tt_5v_27c_triode_nf1) we get 193.8 uA, or 189.5 uA without the divider, and Km = 273.0 uA/V2.

At 5.0 V ff -40 C the supply is 270.5 uA, which is 10 % under the 300 uA limit. That is outside the 5 % band that would call for longer triode devices, so the L = 11 um and 12 um runs were skipped. Note that the triode margin at 3.0 V ss -40 C is only 3 mV against the 50 mV row, so the early sizes miss that row.

## Follower gradient (follower_gradient)

Five decks were run at 5.0 V tt 27 C without mismatch. The nominal deck gives Iout(0, 0) = 0 and the full scale (5.970 uA). Each gradient deck puts +0.5 mV on the threshold of the upper pair and -0.5 mV on the lower pair, once with series gate sources and once by altering the instances' delvto in the control block (at tt without mismatch the kit leaves delvto at zero, so the alter is exact).

| gradient | series gate source (% FS) | delvto (% FS) | runs |
|---|---|---|---|
| followers M5/M7 against M6/M8 | -1.95 | -2.07 | follower_gate_source, follower_delvto |
| triode devices M1/M3 against M2/M4 | -1.54 | -1.83 | triode_gate_source, triode_delvto |

The case holds at the bottom of its range. A 1 mV follower gradient moves Iout(0, 0) by about 2 % of full scale at 5.0 V tt 27 C, and the upper end of 7 % is not approached at this corner. A triode gradient of the same size does nearly as much, so the followers are not much more sensitive than the triode devices. Note that a series gate source is not exactly a threshold shift in BSIM4, because the model also uses Vth in its mobility degradation term. The gate source gives 6 % less than delvto for the followers and 16 % less for the triode devices. Mismatch in the kit acts through delvto, so the delvto column is the one to use.

## Offset at tt and ff (offset_corners)

Eighty decks were run at 5.0 V 27 C, with seeds 1 to 40 at tt_mm and the same 40 seeds at ff_mm (runs tt_seed01 to ff_seed40). Each sample's offset is its Iout(0, 0) in percent of its own full scale from its own 13x13 grid.

| corner | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |
|---|---|---|---|---|---|---|
| tt | 40 | -0.307 | 2.841 | -8.83 | +8.22 | 5.970 |
| ff | 40 | -0.311 | 2.867 | -8.91 | +8.29 | 6.053 |

The case does not hold at 27 C. Because a seed draws the same mismatch at both corners, the samples pair up, and the ff offset is 0.965 to 1.042 times the tt offset (median 1.009). Sigma grows by 0.9 % at ff, so a cell at 9.6 % at tt would reach about 9.7 %, not 10.2 %. The ff corner was not run at -40 C or 125 C.

## Follower length (follower_length)

The triode devices stay at W = 10 um, L = 10 um and the follower length is swept over 5, 6, 7, 7.5, 8 and 9 um at W = 10 um, so the follower-to-triode W/L ratio runs from 2.0 down to 1.11. Each length is run at six conditions: 3.0 V ss -40 C, 3.0 V ss 125 C, 3.0 V sf -40 C, 3.0 V fs -40 C, 5.0 V ff -40 C and 5.0 V tt 27 C, which makes 36 decks (runs t10_f5_ss_3v_-40c and so on). `make -C studies/follower_length` reproduces them.

We ask for a triode margin of at least 80 mV at every 3.0 V condition, which is the 50 mV row plus 30 mV of guard, with the follower margin at least 50 mV and the supply at 5.0 V ff -40 C under 300 uA.

| follower L (um) | W/L ratio | least triode margin (mV) | least follower margin (mV) | supply (uA) | Km at 5.0 V tt 27 C (uA/V2) | linearity (%) |
|---|---|---|---|---|---|---|
| 5 | 2.00 | -12 | 608 | 270.5 | 265.3 | 2.00 |
| 6 | 1.67 | 16 | 617 | 253.7 | 226.9 | 0.67 |
| 7 | 1.43 | 41 | 625 | 238.7 | 195.6 | 0.60 |
| 7.5 | 1.33 | 52 | 629 | 231.8 | 182.2 | 0.97 |
| 8 | 1.25 | 63 | 632 | 225.2 | 170.1 | 1.40 |
| 9 | 1.11 | 84 | 639 | 213.1 | 149.3 | 2.11 |

Only the 9 um follower meets the rows, and it clears the 80 mV line by just 4 mV. The tightest condition is 3.0 V fs -40 C for every length, not ss -40 C, and it is always M1 (or M2 at 8 um) at a corner of the input square. At ss -40 C a ratio of 1.25 already gives 82 mV, but fs -40 C needs the ratio down to about 1.1. The linearity is the worse of 5.0 V tt 27 C and 3.0 V ss -40 C, and it stays under 3 % at every length, with 3.0 V ss -40 C the worse one. Note that it is lowest near 7 um and rises again at the longer followers.

The longer follower costs gain. At 9 um, Km at 5.0 V tt 27 C falls from 265.3 to 149.3 uA/V2 (full scale 3.359 uA instead of 5.970 uA). The offset, feedthrough and bandwidth rows are quoted in percent of full scale or depend on the follower capacitance, so they must be rerun at the new size (offset_first_cut does the offset). The triode L = 8 and 12 um runs were skipped because a follower length passed.

## Offset at the follower length (offset_first_cut)

The 10/10 and 10/9 pair from follower_length was run at tt_mm, 5.0 V, with seeds 1 to 40 at -40, 27 and 125 C, which makes 120 decks (runs tt_5v_-40c_seed01 to tt_5v_125c_seed40).

| T (C) | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |
|---|---|---|---|---|---|---|
| -40 | 40 | -0.304 | 3.286 | -10.16 | +9.55 | 5.206 |
| 27 | 40 | -0.331 | 3.570 | -11.04 | +10.38 | 3.359 |
| 125 | 40 | -0.375 | 4.045 | -12.51 | +11.76 | 1.987 |

This size misses the +/-10 % row at every temperature, only just at -40 C and by 2.5 points at 125 C. The sigma grows as the full scale falls with temperature, so 125 C is the condition to size for. That is the starting point of scaled_first_cut.

## Scaled first cut (scaled_first_cut)

The 10/10 and 10/9 pair meets the region rows but misses the offset row. Here every W and L is multiplied by the same scale s, so the W/L ratio stays at 1.11 and the currents and Km hold, while the kit's threshold mismatch of 8.2 mV/sqrt(L W) falls as 1/s and the gate capacitance grows as s^2. We ran s = 1.5 (triode 15/15 um, follower 15/13.5 um), s = 1.75 (17.5/17.5 um and 17.5/15.75 um) and s = 2 (20/20 um and 20/18 um), all with nf = 2. Each scale gets the six region and transfer decks of follower_length, the 120 offset decks of offset_first_cut and four bandwidth decks, which makes 390 decks (runs s1.5_fs_3v_-40c, s1.75_tt_5v_125c_seed07, s2_bw_ss_3v_125c and so on).

The bandwidth decks hold x at 100 mV and put an AC magnitude of 1 on vy, which reaches the four y copies through the behavioural sources, + on yp and - on yn. Iout is read from the ideal VDD/2 source at z over 1 kHz to 1 GHz at 50 points a decade, and the bandwidth is the lowest frequency at which |Iout / y| leaves +/-3 dB of its 1 kHz value. The AC run sits in the case's setup lines ahead of the usual DC grid, so bench.py was not changed.

| scale | least triode margin (mV) | supply (uA) | Km at 5.0 V tt 27 C (uA/V2) | linearity (%) | offset at 125 C, mean +/- 3 sigma (%) | least bandwidth (MHz) |
|---|---|---|---|---|---|---|
| 1 (follower_length, offset_first_cut) | 84 | 213.1 | 149.3 | 2.11 | -12.51 / +11.76 | not run |
| 1.5 | 91 | 214.3 | 152.8 | 2.13 | -8.23 / +7.74 | 406 |
| 1.75 | 92 | 214.3 | 153.2 | 2.14 | -7.06 / +6.64 | 298 |
| 2 | 92 | 214.3 | 153.4 | 2.14 | -6.18 / +5.81 | 228 |

The tightest triode margin is still at 3.0 V fs -40 C (M1, or M2 at s = 1.75), and the follower margin stays above 640 mV. The offset sigma at 125 C falls from 4.045 % to 2.662 %, 2.282 % and 1.997 %, which is close to the expected 1/s. Because a seed draws the same normalized mismatch at every size, the samples pair up with those of offset_first_cut. Each offset is 0.64 to 0.71 times its s = 1 value at s = 1.5, 0.54 to 0.61 times at s = 1.75 and 0.47 to 0.54 times at s = 2. All three scales meet the +/-10 % row. Note that 40 samples fix sigma only to within -18 % and +28 % (95 % confidence). At the upper end s = 1.5 would reach about 10.5 %, s = 1.75 about 9.0 % and s = 2 about 7.9 %.

Every bandwidth curve dips by 0.8 to 1.5 dB in the tens of MHz and then leaves the band upward, not downward. The least bandwidth is at 3.0 V ss 125 C, and it falls from 406 MHz to 298 and 228 MHz as s goes from 1.5 to 1.75 and 2. That follows s^2 (406 / 228 = 1.78, which is (2 / 1.5)^2). The continuous library has no section that pairs ss devices with high capacitors (parameters_cap_high.spice is loaded only by hh and lh, which use tt devices), so the slow_passives_high rows use ss and repeat 3.0 V ss 125 C. That file only scales the kit's capacitor models, which the FET models never reference.

These bandwidths come from device capacitance alone, because the cell has no explicit capacitors. The layout wiring (about 2 pF in all over the cell, split among the nodes in a way we do not know yet) is not in the decks. The bench also leaves AD, AS, PD and PS at the kit's default of zero, so the drain and source junctions add under 1 fF a device. The bandwidth row must be rerun on the extracted layout.

We take s = 1.75 as the first cut, and design/sizes.toml holds it. Its mean +/- 3 sigma at 125 C is -7.06 / +6.64 %, which keeps about 30 % of margin to the +/-10 % row. That is the offset guard band we start from to cover the scatter between two 40-sample sets. The s = 2 cell would leave more margin, but our layout draws it at about 21,300 um2, which is over the 20,000 um2 area row. At s = 1.75 the cell measures 17,923 um2 (stacked_multiplier.area_um2 from `signoff run` on the current layout), and its 298 MHz is still about 30 times the 10 MHz row.

## Placement gradient (placement_gradient)

The layout splits every device into two single-finger units of W = 8.75 um, with the triode units (L = 17.5 um) and the follower units (L = 15.75 um) each placed in a common-centroid array of ABCD over DCBA. This study reads the unit positions from build/gds/stacked_multiplier.placement.csv and the sizes from design/sizes.toml, and simulates every unit as its own instance (Xm1a, Xm1b and so on). A linear threshold gradient is then applied through each unit's delvto in the control block. Its slope gives 1 mV between the outermost follower unit centres, which are 59.01 um apart in x and 19.13 um in y, so the slope is 16.95 uV/um in x and 52.27 uV/um in y. The shift is zero at the centre of the 16 device units (x0 = 113.87 um, y0 = -9.56 um), and dummies get no instance.

Five decks were run at 5.0 V tt 27 C without mismatch, one ngspice process at a time. The nominal deck gives Iout(0, 0) = 0 and a full scale of 3.447 uA, and every change below is in percent of that.

| run | follower placement | threshold shift | M5/M7 minus M6/M8 (mV) | Iout(0, 0) change (% FS) |
|---|---|---|---|---|
| follower_step | drawn | +0.5 mV on M5/M7, -0.5 mV on M6/M8 | +1.000 | -3.631 |
| x_drawn | drawn | x gradient | 0 | 0.000 |
| y_drawn | drawn | y gradient | 0 | 0.000 |
| x_unmatched | M5 and M7 left, M6 and M8 right | x gradient | -0.667 | +2.423 |

In the unmatched placement, M5 and M7 take the two left follower columns (x = 147.31 and 166.99 um) and M6 and M8 the two right ones (x = 186.66 and 206.32 um). Every device keeps one unit in the upper row and one in the lower row, and the triode units stay as drawn. results.md lists the position of every follower unit in both placements.

The drawn placement cancels both gradients at the origin to within 1 fA, not just to first order. M1 and M4 sit in the same two columns, as do M2 and M3, M5 and M8, and M6 and M7, and every device has one unit in each row. At x = y = 0 the n1 branch (M1, M5) therefore sees exactly the thresholds of the n4 branch (M4, M8), and the n3 branch those of the n2 branch, so the two halves of the stack balance. The x gradient still lowers the full scale by about 0.3 % (3.437 uA), because the follower array as a whole sits about 2.1 mV above the triode array.

With the unmatched followers, the upper pair sits 0.667 mV below the lower pair on average, and Iout(0, 0) moves by +2.423 % of full scale. Note that a 1 mV follower step now costs 3.631 % rather than the 2.07 % found at the early sizes in follower_gradient. The current shift is almost the same (-125.2 nA against -123.3 nA), but the full scale has fallen from 5.970 to 3.447 uA. Scaling the step by 0.667 predicts 2.42 %, so the response stays linear at this size.

The Makefile runs `make gds` at the top when the placement file is missing, and results.md depends on it and on design/sizes.toml, so a new layout or size reruns the study.

## Common-mode error (vcm_error)

This is the run behind design-review finding R1 (docs/review.md). Three decks were run at 5.0 V tt 27 C with vcm at its nominal VDD/2 and 5 mV above and below it (runs tt_5v_27c_vcm+0mv, tt_5v_27c_vcm+5mv and tt_5v_27c_vcm-5mv). Every input copy is built from V(vcm), in the upper half as in the lower, and z stays at VDD/2.

| vcm error (mV) | Iout(0, 0) (% FS) | full scale (uA) | FS change (%) |
|---|---|---|---|
| 0 | 0.0000 | 3.4467 | 0.00 |
| +5 | 0.0000 | 3.4440 | -0.08 |
| -5 | 0.0000 | 3.4494 | +0.08 |

A vcm error moves the gates of both halves together, so the halves stay balanced and Iout(0, 0) stays under 0.0001 % of full scale. Only the full scale moves, by 0.08 % either way. run.py exits non-zero, and so fails the make, if |Iout(0, 0)| reaches 0.5 % of full scale.
