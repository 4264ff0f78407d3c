# stacked_multiplier design notes

The cell is the current-reused four-quadrant multiplier of "A Current-Reused Low-Power Four-Quadrant Multiplier with Single-Ended Current Output" (Section II.B, Fig. 2), built from 5 V thick-oxide nfet_g5v0d10v5 devices. Each half of the stack holds two branches, and each branch is a triode device (M1 to M4, gate on x) under a source follower (M5 to M8, gate on y). The upper half runs from vdd to z and the lower half from z to vss, so the same supply current serves both halves, and the current leaving z is (I1 + I3) - (I2 + I4). Pins and the input interface are in the interface notes.

## Equations

`make equations` (dramul/equations.py) writes build/equations/report.txt with the paper's equations in sympy. Equations (1) to (4) of Section II.A, with Vsy+ = Y + y - VT and Vsy- = Y - y - VT, reduce through (5) to Io = 4 Kn x y, and so does the stacked difference at z of Section II.B, summed from each triode's node voltages with V(z) dropping out. Kn is uCox W/L of a triode device. Km is the cell's gain fitted over the input grid on the benches, and every full scale and percentage uses Km.

The paper's followers have no overdrive. The follower form puts Vsy = Y +/- y - VT - Vov,f(I) with Vov,f = sqrt(2 I / Kf), and the branch balance is then a quadratic in Vov,f. With X = Y and Kf = r Kn the centre gain depends on r alone:

    Km(0) / (4 Kn) = (s - 1)^2 (s + 1) (s + 2) / s^4,    s = sqrt(1 + r)

which gives 0.39 at the first cut's r = 10/9, so Km sits well below 4 Kn. Equation (6) becomes VDD = 2 (VT + Vds,lin + Vov,f + y) with the follower, and the triode margin at a corner of the input square is Vov,f - x - y, so the least supply must carry the overdrive that the margin needs.

tests/test_equations.py checks (5) against level-1 devices whose drains are forced to Vsy+ and Vsy-, and the follower form against a level-1 stacked cell with z at VDD/2, both within 1 % (they agree to 1e-8 here, because level-1 devices with LAMBDA = 0 follow the square law exactly). A copy of the equations with Kn halved, with Vsy+ and Vsy- swapped, with the follower's square law missing its 1/2 or with the overdrive's sign flipped misses by 50 % or more, and the same tests show that each copy fails. These checks say nothing about the kit's BSIM4 devices.

## Device tables

`make tables` (dramul/tables.py) sweeps nfet_g5v0d10v5 with its body on its source over Vgs and Vds from 0 to 3.0 V in 25 mV steps, which covers every bias of the cell (the largest gate-to-floor voltage is VDD/2 + 150 mV). One deck a process and temperature holds 20 devices side by side, lengths 10, 12.5, 15, 17.5 and 20 um (the kit bins this device up to L = 20.2 um) and finger widths 5, 7, 8.75 and 12.5 um (the kit's width bins meet at 5 and 7 um), each in one nested DC sweep. That is 15 decks and 300 device sweeps, written as build/tables/nfet_g5v0d10v5_PROCESS_TEMP.npz. Each table holds ID/W, gm/ID, gds, Vth, Vdsat and Cgg, and the two region margins of the specification.

The kit's BSIM4 Vdsat of these long devices is about 0.77 of Vgs - Vth (0.548 V against 0.708 V at tt 27 C, Vgs = 1.5 V, L = 17.5 um), so both are kept. The triode margin of the specification is (Vgs - Vth) - Vds and uses Vth. The follower margin is Vds - Vdsat and uses the model's Vdsat. A triode device can therefore reach the model's saturation before its specified margin reaches zero. Note also that for this device the kit's sf corner is the fastest and fs the slowest (threshold shifts of -45 and +45 mV, against -20 and +20 mV at ff and ss), which is why fs at -40 C binds the triode margin.

The loader checks each table's header (format, device, process, temperature, grid) against what is asked and stops with the file's name on a missing, truncated or mislabelled table. tests/test_tables.py compares one table point at ss 125 C with a direct operating point of the same device, within 1 % for ID, gm and Vth.

## Sizes

The sizes now come from the sizer, not from the studies' scale factor. `make sizes` solves every branch on the device tables at all 63 corner, supply and temperature points, scores a fixed list of candidates and keeps the smallest cell that holds every binding row with its guard band (see the sizing notes). design/sizes.toml is its output, and the `[[rebuilt]]` entry of `signoff run` holds the two equal. Every device has two fingers, and every finger is drawn as a unit of its own.

| device | role | W (um) | L (um) | fingers | unit W (um) |
|---|---|---|---|---|---|
| M1 to M4 | triode | 11.86 | 10 | 2 | 5.93 |
| M5 to M8 | follower | 18.6 | 12.5 | 2 | 9.3 |
| RU1 to RU4, RL1 to RL4 | divider segment | 0.69 | 50 | | |

The follower-to-triode W/L ratio is 1.255. The triode margin at fs, 3.0 V, -40 C bounds that ratio, and the offset at sf, 5.0 V, 125 C sets the gate area. The hand analysis below and the studies led to the earlier first cut (triode 17.5/17.5 um, follower 17.5/15.75 um), which is kept as tests/cases/sizes_first_cut.toml. The sizer's cell is about a fifth smaller and keeps every row.

### Branch at the centre of the input square

Take a square-law device with threshold Vt and constant Kn = uCox W/L. Call the triode's gate drive V1 = vcm - Vt (its gate sits vcm above its own floor) and r the follower-to-triode ratio of W/L. The triode current Kt (V1 Vds - Vds^2 / 2) must equal the follower's (Kf / 2) Vov^2, and the follower's source is the triode's drain, so Vds = V1 - Vov at x = y = 0. Solving gives

    Vov = V1 / sqrt(1 + r),    I_branch = (Kt / 2) V1^2 r / (1 + r)

and the triode margin (Vgs - Vt) - Vds is simply Vov at the centre.

### Triode margin

At the worst corner of the input square (for M1, x = -150 mV and y = +150 mV) the triode's gate drops by 150 mV while the follower's gate, and so the triode's drain, rises by 150 mV. The margin there is about Vov - 0.3 V, so the follower's overdrive must stay above 0.35 V at the lowest supply. At 3.0 V and -40 C, V1 is only about 0.5 V, and a small r is needed. With r = 2 (triode 10/10, follower 10/5) the estimate gives a few millivolts, and the study early_sizes (run l10_ss_3v_-40c) confirms that the early sizes miss the row at 3.0 V ss -40 C. The study follower_length found that r = 1.11 (follower 10/9) is the largest ratio that keeps the 50 mV row plus 30 mV of guard at 3.0 V ss, sf and fs -40 C and ss 125 C, and that fs at -40 C binds, not ss as first expected (the kit's fs corner is its slowest for this device, see Device tables).

### Supply current

Both branches of the upper half carry the whole supply, so the supply is 2 I_branch plus the divider. The smaller ratio lowers the current by r / (1 + r). The study scaled_first_cut gives the first cut's supply at 5.0 V ff -40 C (run s1.75_ff_5v_-40c), and the extracted figures are under Sign-off below.

### Offset

The kit draws each device's threshold with a sigma of 8.2 mV / sqrt(W L) (W and L in um). The study placement_gradient (run follower_step) measures how far a threshold step between the follower pairs moves Iout(0, 0), and with eight devices the square-root sum of those sensitivities gives the offset sigma. At the 10/10 and 10/9 pair the 40-sample study offset_follower_length (runs tt_5v_TEMPc_seedNN) misses the +/-10 % row, most at 125 C, where the full scale is smallest.

Scaling every W and L by s keeps r, the currents and Km, and divides the threshold sigma by s. We aimed for mean +/- 3 sigma at 125 C within 7.7 %, which keeps a 30 % guard band for the scatter between two 40-sample sets, and that needs s of at least 1.6. We took s = 1.75. The study scaled_first_cut (runs s1.75_tt_5v_125c_seedNN) gives its offset at 125 C with the same margins and supply as at s = 1. The larger s = 2 is drawn at about 21,200 um2, over the 20,000 um2 area row.

### Bandwidth and divider

Gate capacitance grows as s^2 at constant current, so the bandwidth falls as 1/s^2. The study scaled_first_cut (run s1.75_bw_ss_3v_125c) gives the schematic-level bandwidth at 3.0 V ss 125 C from device capacitance alone, and its response dips in the tens of MHz and then rises out of the band rather than rolling off. The extracted wiring is not in that figure, so the bandwidth row is measured on the extracted netlist.

The divider is two strings of four res_xhigh_po segments, 0.69 um wide and 50 um long. The kit takes 0.056 um off the width and 0.059 um off the length, so a segment's body is 78.8 squares at 2 kohm a square, and with its two ends a segment measures 157.67 kohm (see Divider over temperature). The eight segments, 1.26 Mohm in all, draw 3.97 uA at 5.0 V, and 4.67 uA with low resistors. Its errors move both halves' common mode together and give no offset. The study vcm_error (runs tt_5v_27c_vcm+5mv and tt_5v_27c_vcm-5mv) moves vcm by 5 mV and shows Iout(0, 0) staying far under 0.5 % of full scale.

### Divider over temperature

signoff hands each corner's temperature to the deck as a `.temp` line in the model header, for example `.temp 125.0` in run.sp of `signoff sim signoff/stacked_multiplier.toml transfer --schematic --corner typical --at temp=-40,125 --at vdd=5.0 --out build/probe`, and dramul.spice.model_header writes the same line. tests/test_resistor_temperature.py runs one segment of design/sizes.toml that way, biased as the bottom segment of the lower string is at 5.0 V (0.625 V across, one end and the substrate on vss). It places the segment both as the schematic does (sky130_fd_pr__res_xhigh_po with w = 0.69 and l = 50) and as the extracted cell does (the kit's wrapper sky130_fd_pr__res_xhigh_po_0p69), which agree to every printed digit, and it pins each resistance within 0.1 %.

| resistors | -40 C | 27 C | 125 C |
|---|---|---|---|
| nominal | 157.666 kohm | 157.671 kohm | 157.640 kohm |
| low | 134.021 kohm | 134.025 kohm | 133.997 kohm |
| high | 181.312 kohm | 181.317 kohm | 181.282 kohm |

The kit's segment is a subcircuit with a short end resistor at each contact (model reshead, about 92 ohm) and the body between them (model resbody). Both models carry tc1, tc2 and tnom = 25 C. The body's value is an expression of its own voltage and of the substrate bias, and ngspice rewrites a resistor whose value reads a node voltage into a behavioural current source, I = V / R(V). The rewrite keeps only a tc1 or tc2 written on the instance line and leaves the model card behind, so the body loses its coefficients. In the expanded netlist of a scratch run of the segment (`listing e`) the body is the B source b.xr1.brbody with no coefficient, beside an unused `.model resbody`. The end resistors stay ordinary resistors and follow their own model, and they make up the whole change in the table (31 ohm from 27 to 125 C at nominal). The body holds its 25 C value, 157.487 kohm, at every temperature, and the test checks that as well. A scratch run that set the temperature with `option temp` inside one deck, as the tempco bench does, gave the same resistances as separate decks.

The same test writes the body model's tc1 and tc2 onto the body line of a copy of the subcircuit, and the copy's body then follows 1 + tc1 dT + tc2 dT^2 within 0.1 % at -40 and 125 C. Note that ngspice counts dT from 27 C there, because a behavioural source has no tnom. The lost model card is therefore the whole cause.

The kit gives the body tc1 = -1.47e-3 - 5e-7 rs, with rs the sheet resistance (2000 ohm nominal, 1700 low, 2300 high), and tc2 = 2.7e-6. Were they to act, the nominal body would be 1.172 times its present value at -40 C and 0.780 times at 125 C (dT from 25 C). The divider draws 3.97 uA at 5.0 V with nominal resistors and 4.67 uA with low ones, at every temperature (runs divider_nominal_* and divider_low_* of `make sizes`, kept in build/sizing/characterisation.npz). Worked out from these coefficients, a working coefficient would change that current by

| resistors | tc1 | -40 C | 125 C |
|---|---|---|---|
| nominal | -2.47e-3 | -0.58 uA | +1.12 uA |
| low | -2.32e-3 | -0.65 uA | +1.20 uA |
| high | -2.62e-3 | -0.53 uA | +1.06 uA |

The supply row's worst point is at -40 C (273.7 uA at slow_nmos_fast_pmos, 5.0 V, under Sign-off, and 274.4 uA at the crossing slow_nmos_fast_pmos_passives_low in the study crossings), where the divider current would fall. Even the largest rise, 1.20 uA, added to 274.4 uA leaves 24.4 uA to the 300 uA limit. Km would not move either. Both strings sit at one temperature and scale together, so vcm, set by their ratio, stays where it is (2.5017 V at 5.0 V in every divider run of `make sizes`, 1.7 mV above VDD/2 from the upper string's substrate bias), and the divider's current runs from vdd to vss without passing z.

## Layout

layout/devices.tcl draws five cells with the kit's Magic generators: triode_unit and follower_unit (one finger each, with the generator's p+ guard ring), dummy_triode and dummy_follower (the same devices, wired as dummies by the assembly), and divider_segment. layout/assemble.py places them with klayout.db.

![layout](stacked_multiplier_layout.png)

The picture is made by `make picture` (doc/layout_picture.py in `klayout -zz`) from the layout of the sizes above.

- The triode units (left) and the follower units (right) sit in two arrays of four rows and six columns. The middle rows hold the active units in common centroid, M1 M2 M4 M3 over M3 M4 M2 M1 and M5 M6 M8 M7 over M7 M8 M6 M5, and a dummy unit stands on every edge of each array. Each column holds a device over its mirror (see Wiring balance).
- One deep n-well lies under both arrays, with one n-well mesh on it. Each unit sits in its own hole of the mesh, so its p-well is isolated and closed off by n-well on every side. The mesh is tapped to vdd along the routing channel.
- Each unit's p+ ring is tied to its source by local interconnect, so every body is on its own source net (z, n1 to n4 and vss). Dummies tie gate, source, drain and ring together on vss.
- A p+ substrate ring on vss, with metal 1 over it, encloses the whole cell.
- The divider segments stand to the right, interleaved as RU1 RL1 RU2 RL2 ... with a dummy segment at each end, and join in series on met1 tracks above and below.
- Every net except vss runs on a met1 track of one channel between the two active rows. Each unit reaches the channel with met2 straps from its gate, source and drain. A strap from the upper row lands on the topmost track of its net and a strap from the lower row on the bottommost. The straps of the lower row sit 0.7 um inside those of the upper row, so that no two straps of one column meet.
- vss runs on a met1 track over the n-well wall behind each active row, and the vss straps leave the row away from the channel. Both vss tracks run out to the substrate ring on the left.
- z has the middle track of the channel and vdd the track on each side of it. Both vdd tracks join the trunk up to the divider, and each has an n-well tap under it. Every port and n1 to n4 are labelled on met1 in the top cell.

The placement arithmetic is in dramul/placement.py, which needs only each device cell's extent and so runs without drawing. The layout build writes build/gds/stacked_multiplier.placement.csv, which gives the position of every unit, and tests/test_placement.py checks that the units of each of M1 to M8 share the array's centroid.

A device may also be drawn as four units. The array then holds two row pairs, the upper-row order over its reverse and below it the reverse over the order, which keeps every device on the array's centroid and also cancels a gradient's x y cross term. Each pair has its own channel, and the two channels are joined by one met2 strap a signal net just past the ends of the tracks. The vdd trunk has a via on every vdd track, and the vss track on the wall between the pairs serves the rows on both sides. Each channel is its own mirror, but the joins are not, so only the two-unit cell is balanced. A probe of the first cut at four units a device (a scratch build, not committed) passed DRC and LVS in `signoff run` at 19,552 um2, against 17,923 um2 at two units. The balanced layout of the same sizes (tests/cases/sizes_four_units.toml, a scratch copy of commit ab869d7 checked with `signoff run --only drc,lvs`) passed both at the same 19,552 um2. With four units in one array and two in the other, the smaller array's second pair is filled with dummies, and the probe measured 26,817 um2, over the 20,000 um2 area row.

| choice | value | reason |
|---|---|---|
| p+ ring to n-well | 0.5 um | the kit's rules are 0.34 um from the n+ diffusion and 0.13 um from the p+ tap |
| n-well between holes | 1.0 um | n-well width rule 0.84 um |
| outer n-well wall | 1.5 um | deep n-well must enclose every hole by 1.03 um, and n-well overlaps its edge by 0.4 um |

### Wiring balance

The cell is symmetric under x -> -x, y -> -y. That map swaps n1 with n3, n2 with n4 and each gate copy with its opposite (xp_hi with xn_hi, yp_lo with yn_lo and so on), and leaves z, vdd, vss, vcm and the divider's nets in place. When a coupling differs from its mirror, the y copies, which are driven in antiphase, feed z and the internal nodes unequally, and the extracted response rises out of its band at high frequency. The layout therefore draws every coupling together with its mirror, for internal nodes, gate copies and supplies alike.

The channel tracks from the top are

    xp_hi  n1  yp_hi  yp_lo  n2  xn_lo  vdd  z  vdd  xp_lo  n4  yn_lo  yn_hi  n3  xn_hi

which, read from the bottom with every net mapped, is the same order. Every pair of neighbouring tracks therefore has its mirror pair. Each neighbour of a signal track is vdd, another gate copy or a terminal of the same device (xp_hi beside n1 is M1's gate and drain, n1 beside yp_hi is M5's source and gate), so the largest couplings in the channel sit where the devices already have capacitance.

Each column holds a device over its mirror: M1 over M3 and M2 over M4 at the left of the triode array, M4 over M2 and M3 over M1 at the right, and the same for M5 to M8. Because straps from the upper row take the topmost copy of their net and straps from the lower row the bottommost, the same terminal of the unit below lands on the mirror track at the mirror height about the middle of the channel, and it crosses the mirror tracks on its way. The two straps of a terminal in one column carry a net and its mirror, so their coupling is its own mirror. Neighbouring columns face each other with a drain and a source in each row, and the lower row repeats the upper row's pair with mirror nets. Only the spacing of the straps differs, because the lower row's straps sit 0.7 um inside the strips on both sides. At the ends of an array the first column's sources and the last column's drains face the dummies, again with mirror nets (n3 over n1 at the right of the triode array). The usual M1 M2 M3 M4 over M4 M3 M2 M1 keeps the centroids too, but it leaves n1 and n4 beside the dummies at the array ends with no twin for n3 and n2.

vss is kept out of the channel. Two copies there, one at each end, would add 1.2 um to the channel, and `make sizes` ranks its candidates by the area of this placement. A scratch build with those two tracks made the sizer choose longer triode devices, so the tracks behind the rows, which add no area, carry vss instead. tests/test_placement.py checks that the track order is its own mirror and that every strap has its twin, and it catches both a swapped pair of tracks and the M1 M2 M3 M4 over M4 M3 M2 M1 rows.

`make coupling` (dramul/coupling.py) holds the balance on every extracted netlist of `signoff run`. It sums the capacitance between every two nets (pieces NET__* fold into NET, and a node that is neither a net of the cell nor a joint of the divider string stops it), takes each coupling's mirror from the transistor table, and fails where the two differ by more than 10 % and by more than 1 fF. Those two limits are our own layout rule, not rows of the specification. It writes build/coupling/report.txt and runs in `make test` after sign-off. tests/test_coupling.py compares one coupling with a second calculation: the extracted yp_hi to yp_lo coupling of the balanced cell, 14.15 fF, against 13.97 fF from the drawn facing length of the two tracks (168.32 um at 0.28 um) and the kit's met1 sidewall rule in Magic's sky130A.tech.

The nine couplings that were off before, from the extracted netlist of the CI job's `signoff run` at commit 7c0243c (before) and of `signoff run signoff/stacked_multiplier.toml` at commit ab869d7 (after), in fF:

| coupling and its mirror | before | after |
|---|---|---|
| n3-z, n1-z | 16.49, 2.18 | 2.50, 2.38 |
| n1-xn_lo, n3-xp_lo | 14.21, 0.24 | 0.21, 0.21 |
| n4-yp_hi, n2-yn_hi | 14.22, 0.28 | 0.23, 0.23 |
| xn_hi-xp_lo, xp_hi-xn_lo | 14.13, 0.36 | 0.35, 0.35 |
| yn_hi-yp_lo, yp_hi-yn_lo | 14.22, 1.12 | 0.15, 0.15 |
| n2-vss, n4-vss | 15.46, 2.59 | 1.59, 1.57 |
| vss-yn_lo, vss-yp_lo | 6.07, 2.26 | 1.29, 1.29 |
| vss-xn_hi, vss-xp_hi | 1.44, 5.25 | 4.81, 4.79 |
| xn_hi-yp_lo, xp_hi-yn_lo | 0.16, 1.18 | 0.97, 0.97 |

After the change every one of the 71 pairs passes, and the largest difference left is n4-z 3.03 fF against n2-z 2.87 fF (0.16 fF). The worst point of the bandwidth row moved from 125.3 MHz at slow_nmos_fast_pmos, 5.0 V, 125 C, leaving through +3 dB, to 754.3 MHz at fast_nmos_slow_pmos, 3.0 V, 125 C, also through +3 dB. At slow_nmos_fast_pmos, 5.0 V, 125 C the response now stays between -1.0 and +2.5 dB up to the top of the sweep, and 49 of the 63 points stay in band to 1 GHz. The 14 that leave are all at 125 C and 3.0 or 3.3 V. The cell area is 14,218 um2 before and after (212.31 x 66.64 um), because vss moved onto the walls and the channel kept its 15 tracks.

### Layout check

`make layout-check` (dramul/layout_check.py on klayout.db) reads the GDS, extracts its nets on the kit's layers with the met1 labels as net names, and takes the expected units from design/sizes.toml and the placement, never from the layout. It writes build/layout_check/report.txt with one line a unit, tie ring and enclosure, and a line each for the substrate ring, every device's centroid and the p+ tap to n-well spacing. For every unit it confirms one transistor alone in its isolated p-well, a closed p+ tie ring on the device's source net (vss for a dummy), and a closed n-well enclosure tapped to vdd. It also confirms the closed substrate ring on vss and that the units of each of M1 to M8 share their array's centroid within 5 nm. Anything it can't read stops it with exit 2 and no report.

The kit's diff/tap.11 asks for 0.13 um between a p+ tap and n-well. A copy of the cell with every n-well 0.1 um from its p+ ring (`make tap-probe` builds it under build/tap_probe) passes the DRC of `signoff run`, while KLayout's own region check finds 192 edge pairs under 0.13 um there. Note that the kit's sky130A.lydrc ships with its front-end rules switched off. The layout check measures that spacing on the cell as the stand-in, and signoff/pending keeps a 'tool:' row for it. Our layout keeps 0.5 um, and the planted fault cut_well_spacing moves the n-well to 0.2 um from the n+ diffusion, which the 0.34 um rule catches.

### Differential block

The differential block is drawn by the same two steps, layout/devices.tcl and layout/assemble.py, from design/differential_sizes.toml (`make differential-gds`). Its device views go to build/gds/differential_devices/, so the stacked cell's build is not touched. dramul/placement.py reads the block's transistor table against the stacked cell's. M1F to M8F form the forward stack and M1R to M8R the reversed stack, and each stack maps the stacked cell's nets onto its own:

| stacked cell | forward stack | reversed stack |
|---|---|---|
| z | zp | zn |
| n1 to n4 | n1 to n4 | n1r to n4r |
| xp_hi, xn_hi | xp_hi_f, xn_hi_f | xn_hi_r, xp_hi_r |
| yp_hi, yn_hi | yp_hi_f, yn_hi_f | yp_hi_r, yn_hi_r |
| xp_lo, xn_lo | xp_lo, xn_lo | xn_lo, xp_lo |
| yp_lo, yn_lo, vdd, vss | the same | the same |

Each stack is then placed and wired exactly like the stacked cell, with the same common-centroid arrays and edge dummies, every unit in its own isolated p-well with its ring on its source, and a channel whose track order is its own mirror under the stack's own net map. The stacked cell is the case of one stack under its own names, and its GDS and placement file come out unchanged.

The forward stack stands to the right of x = 0 with the left edge of its n-well mesh on it, and the reversed stack is its reflection in x, device cells included. So every reversed unit sits at minus the x of its forward twin (M1Fa at 33.13 um, M1Ra at -33.13 um). The two meshes meet at x = 0 and form one mesh over one deep n-well, with 3.0 um of n-well between the innermost dummy columns. The divider stands to the right of the forward stack, and one substrate ring encloses everything.

Only the first stack has the vdd trunk. The vss tracks behind the rows run from the ring's left side through both stacks, because both stacks have their walls at the same heights. The two channels face each other across a 3.63 um gap at x = 0, and the nets they share are joined there on met1. vdd, yp_lo and yn_lo have the same track in both channels and go straight across. xp_lo and xn_lo change tracks, because the reversed stack exchanges its x copies (M2R's gate is xp_lo on the track where M2F has xn_lo). xn_lo steps down on a met2 strap at x = 0 from the sixth track to the tenth. xp_lo climbs at x = +0.6 um to the free middle track, passes under that strap and climbs again at x = -0.6 um to the sixth track. This crossing is the only wiring that the two stacks don't mirror.

Every pin and the internal nodes n1 to n4 and n1r to n4r are labelled on met1 on their channel. A net that both stacks carry is labelled once, on the forward channel, so that a broken bridge shows in LVS as a missing connection instead of being joined by its name.

![layout of the differential block](differential_multiplier_layout.png)

The picture is made by `make differential-picture` in the same way as the stacked cell's, here from the layout of commit 0521ece.

The block is 516.60 x 63.21 um, or 32,654 um2, of which the two meshes take 488.08 x 49.00 um. `placement.cell_boundary(..., arrays=2)`, which the sizer uses for the block's area, gives exactly the drawn boundary, so design/differential_sizes.toml did not change. The block is over the 20,000 um2 of its area row (a stretch row), because each stack's arrays are as long as the stacked cell's and sit side by side.

The placement file of the block has a stack column (F or R), and `make differential-layout-check` runs the layout check with `--cell differential_multiplier`. The expected gates, diffusions and tie nets then come from the block's table, and each device's centroid is compared with the middle of its own stack's array.

| check | result |
|---|---|
| DRC, LVS and PEX (`signoff run signoff/differential_multiplier.toml --only drc,lvs,pex`) | pass, netgen: circuits match uniquely |
| `make differential-layout-check` | 0 of 306 lines failed |
| area | 32,654 um2 |

## Testbenches

Each testbench is an xschem sheet rendered from a template in templates/ (dramul/benches.py) and netlisted in batch into build/benches/, so that the same deck runs on the schematic netlist (`signoff sim ... --schematic`) and on the extracted cell in `signoff run`. The cell is placed as the symbol xdut. vdd comes from {vdd}, z is held at VDD/2 by an ideal source (the virtual ground of the interface notes), and the eight gate copies are behavioural sources built from V(vcm), V(z), x and y. The ideal sources belong to the benches only, never to the cell.

| bench | what it runs | figures |
|---|---|---|
| transfer | one nested DC sweep of the 13x13 grid | supply_ua, km_ua_per_v2, full_scale_ua, linearity_pct, x_feedthrough_pct, y_feedthrough_pct |
| region | a command bench: the operating point at the four corners of the input square, every instance probed | triode_margin_mv, follower_margin_mv, triode_vdsat_margin_mv (no row) |
| offset | nine operating points (centre, square corners, axis ends) a mismatch sample | offset_pct, x_feedthrough_signed_pct, y_feedthrough_signed_pct, full_scale_ua |
| bandwidth | AC from all four y copies in antiphase, x = 100 mV, 1 kHz to 1 GHz at 100 points a decade | bandwidth_mhz |
| tempco | the 13x13 grid at -40, 27 and 125 C in one deck | km at each temperature, k_ratio |

The figures are computed by dramul/measure.py (and dramul/offset.py, which the offset bench's 2,520 runs call without loading numpy) from what each deck wrote. A missing or short data file, an unparsed line, a non-finite fit or a Km of the wrong sign makes the script exit non-zero, so the run fails instead of printing a figure.

The region bench reads the netlist that signoff hands it. Magic renumbers the devices of the extracted cell, so every nfet_g5v0d10v5 instance is mapped to its role (M1 to M8) by its gate, drain and source nets, and its body is read as data. A device whose body is tied wrongly therefore still gives a margin at its real threshold. A dummy (gate on vss or on its own source) is left out, and an instance that fits no role or a role with no instance fails the run. The triode margin of the specification is (Vgs - Vth) - Vds. Because the kit's Vdsat of these long devices lies about a quarter below Vgs - Vth, the bench also prints the triode margin against the model's own Vdsat (Vdsat - Vds) as a figure with no row. At the worst point it is negative (see Sign-off), so the model places that M4 unit in saturation while the specified margin still holds.

The bandwidth is the lowest frequency at which abs(Iout / y) leaves +/-3 dB of its 1 kHz value, found by interpolation. The +3 dB edge counts, because the response of this cell rises at high frequency through capacitive feed-forward from the y copies. Where it never leaves the band, the figure is the top of the sweep with a printed note that it is a lower bound. The temperature bench changes the temperature inside one deck with `option temp`. Its divider keeps the same resistance at every temperature, because ngspice drops the temperature coefficient of the kit's resistor body (see Divider over temperature).

Each figure that signoff does not re-simulate was compared once with a second calculation:

| figure | compared with | where |
|---|---|---|
| triode and follower margin | a separate operating point, the margin worked out from its node voltages and reported Vth or Vdsat (within 2 mV) | tests/test_bench_hand_checks.py |
| Km | the square-law branch, Km = 4 Kt r (s - 1)(s + 2) / s^4 with s = sqrt(1 + r) and Kt from M1's operating point (within 25 %) | tests/test_bench_hand_checks.py |
| bandwidth | a transient run with a small sine on y, its amplitude fitted at each frequency (within 0.8 to 1.25 times) | study bench_crosscheck |
| offset sigma | a Pelgrom estimate from the kit's 8.2 mV um threshold mismatch and each finger's threshold sensitivity (within a factor of 1.5) | study bench_crosscheck |

## Sign-off

The figures below are from one `signoff run signoff/stacked_multiplier.toml` at commit ab869d7, the sizer's sizes on the extracted cell of the balanced channel, in build/signoff/stacked_multiplier/report.json and spec/table.md of that run. It ended in SIGNOFF OPEN, with DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the `[[rebuilt]]` sizes passing, every binding row met at all seven corners, 3.0, 3.3 and 5.0 V and -40, 27 and 125 C, and one fault entry open as a listed miss. That run was made in a worktree without the locked folder beside it, so its lock check was not applicable, and the lock is held by every CI run. The study crossings (its results, runs at commit e113a88) ran the transfer and region benches on the extracted cell at six more corners, with the passives crossed against the transistors, and every row held there, the worst supply rising by 0.7 uA to 274.4 uA at slow_nmos_fast_pmos_passives_low, 5.0 V, -40 C.

| row | limit | worst, extracted | where |
|---|---|---|---|
| supply_current | at most 300 uA | 273.7 uA | slow_nmos_fast_pmos, 5.0 V, -40 C |
| triode_margin | at least 50 mV | 62.9 mV | fast_nmos_slow_pmos, 3.0 V, -40 C |
| follower_margin | at least 50 mV | 591.2 mV | slow_nmos_fast_pmos, 3.0 V, 125 C |
| linearity | at most 3 % | 1.70 % | fast, 3.0 V, 27 C |
| x_feedthrough | at most 3 % | 8.3e-8 % | slow_passives_high, 5.0 V, 125 C |
| y_feedthrough | at most 3 % | 7.5e-8 % | typical, 5.0 V, 125 C |
| offset, mean +/- 3 sigma of 40 samples | -10 to +10 % | -5.91 / +7.41 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| bandwidth | at least 10 MHz | 754.3 MHz, leaving through +3 dB | fast_nmos_slow_pmos, 3.0 V, 125 C |
| x_feedthrough_mismatch (stretch) | -3 to +3 % | -0.90 % | typical, 5.0 V, 125 C |
| y_feedthrough_mismatch (stretch) | -3 to +3 % | +1.19 % | typical, 5.0 V, 125 C |
| k_temperature_ratio (stretch) | at most 1.5 | 2.65, missed | fast_nmos_slow_pmos, 3.3 V |
| area (stretch) | under 20000 um2 | 14,218 um2 | |

Km at tt 27 C is 234.2 uA/V2 at 3.3 V and 205.9 uA/V2 at 5.0 V (full scale 5.27 and 4.63 uA). The triode margin against the model's own Vdsat, printed with no row, is -24.3 mV at the triode margin's worst point, so there the model already places the M4 unit in saturation while the specified margin reads 62.9 mV. The offset row is the closest to its limit, and its worst case is at 5.0 V 125 C at every corner. k_ratio misses its stretch row by a wide margin, as the plan expected until a temperature-compensated Km is studied. The bandwidth row and the balance behind it are under Wiring balance.

Note that the offset and the y feedthrough under mismatch moved with the new layout although the sizes and every DC figure did not. Before the channel was balanced the same 40 seeds gave -8.29 / +9.28 % and +0.79 % (CI job at commit 7c0243c). Magic numbers the extracted devices in a new order, so each fixed seed now falls on another device, and the change is a new draw rather than a better cell. The 300-sample runs below show the same spread on both layouts.

| fault entry | patch | caught by |
|---|---|---|
| cut_well_spacing | the n-well 0.2 um from M3a's n+ diffusion | DRC, diff/tap.9 |
| upper_body_tie_to_ground | M1's p+ ring wired to vss instead of z | LVS, on M1's body |
| upper_body_tie_to_ground_triode_margin | the same | spec:triode_margin, -844.7 mV |
| upper_body_tie_to_ground_follower_margin | the same | not caught, a listed miss in signoff/pending (below) |
| upper_body_tie_to_ground_layout_check | the same | `make layout-check`, M1a's tie ring on vss |
| half_triode_width_x_feedthrough | M1 at half its width, 5.92 um | spec:x_feedthrough, 5.28 % |
| half_triode_width_offset | the same | spec:offset, -970.1 % |

The two half_triode_width figures are from a later `make test` on this machine, with the patch at 5.92 um (the tree of commit 4d55683, build/signoff/stacked_multiplier/report.json of that run). Every other figure of the run, the follower-margin miss included, was the same as above.

No body tie moved to ground can trip the follower_margin entry. Every follower's gate sits vcm + y above its half's floor (y taken with the follower's own sign) and its drain sits VDD/2 above that floor, so with vcm at VDD/2 its Vds is Vth,f + Vov,f - y. For these long devices the kit's Vdsat is about 0.77 of the overdrive, which leaves a follower margin of about Vth,f + 0.23 Vov,f - y. A follower's tie on vss raises its own threshold through the body effect, and its margin grows. A triode device's tie on vss raises the triode's threshold and lowers the branch current, so the follower's overdrive falls and its margin loses part of 0.23 Vov,f. Neither effect can close a margin of several hundred mV.

The study body_tie_follower (first run at commit 58691fd, last at commit 94922ea on the balanced layout, with the same figures) moves three upper-half ties to vss in turn and runs the region bench through `signoff sim` on each extracted copy at every corner, supply and temperature. Every patched copy passes DRC and fails LVS on the moved body, and signoff sim extracts it all the same.

| run of body_tie_follower | tie on vss | least follower margin | where | least triode margin | where |
|---|---|---|---|---|---|
| baseline | none | 591.2 mV (M8) | slow_nmos_fast_pmos, 3.0 V, 125 C | 62.9 mV (M4) | fast_nmos_slow_pmos, 3.0 V, -40 C |
| m1_tie_on_vss | M1's, the committed fault patch | 482.1 mV (M5) | slow_nmos_fast_pmos, 3.0 V, 125 C | -844.7 mV (M1) | fast_nmos_slow_pmos, 3.0 V, -40 C |
| m3_tie_on_vss | M3's | 482.1 mV (M7) | slow_nmos_fast_pmos, 3.0 V, 125 C | -844.7 mV (M3) | fast_nmos_slow_pmos, 3.0 V, -40 C |
| m5_tie_on_vss | M5's | 591.2 mV (M6) | slow_nmos_fast_pmos, 3.0 V, 125 C | 62.9 mV (M4) | fast_nmos_slow_pmos, 3.0 V, -40 C |

M3's tie mirrors M1's. In run m5_tie_on_vss, M5's tie raises M5's own least margin to 990.2 mV and M1's triode margin to 362.5 mV, and the untouched devices set both rows. The lowest follower margin of the three, 482.1 mV, is 432.1 mV above the row.

signoff has no out-of-reach form for a fault entry (out_of_reach belongs to an unmet [[spec]] row, and follower_margin is met), so the entry stays a listed miss in signoff/pending, and this listed miss holds the release. `signoff run --release` can't pass while the entry stands. The 'tool:' row dramul:drc_ptap_to_nwell (see Layout check) holds the release too.

### Seed spread of the offset row

The offset row takes mean +/- 3 sigma of 40 fixed seeds, so a reader of the table will ask how much of its margin is the draw. We ran the offset bench with 300 samples at the row's worst point, with `signoff sim -j 3 --out build/offset300 signoff/stacked_multiplier.toml offset --samples 300 --corner slow_nmos_fast_pmos --at vdd=5.0 --at temp=125`, once on the extracted cell of commit a914bcc (before the channel was balanced) and once on that of commit 21f2c2b (the balanced channel, the same sizes). In each, samples 1 to 40 are exactly the 40 of `signoff run` on the same layout, and sigma is the sample standard deviation, as signoff takes it.

| samples | a914bcc, mean - 3 sigma / mean + 3 sigma (%) | 21f2c2b, mean - 3 sigma / mean + 3 sigma (%) |
|---|---|---|
| 1 to 300 (sigma) | -7.74 / +8.31 (2.67) | -7.69 / +7.61 (2.55) |
| 1 to 40 | -8.29 / +9.28 | -5.91 / +7.41 |
| 41 to 80 | -7.97 / +8.38 | -8.14 / +7.25 |
| 81 to 120 | -6.97 / +6.65 | -7.26 / +7.55 |
| 121 to 160 | -8.28 / +8.20 | -7.90 / +6.87 |
| 161 to 200 | -7.40 / +7.95 | -7.61 / +7.89 |
| 201 to 240 | -9.16 / +9.95 | -8.52 / +7.60 |
| 241 to 280 | -6.49 / +8.51 | -8.72 / +8.22 |
| 281 to 300 (20 only) | -6.55 / +6.21 | -6.44 / +7.83 |

Over 300 samples the balanced cell keeps about 2.3 % of full scale on its worse side, and the seven blocks of 40 reach from 7.41 to 8.72 % on their worse side. On the earlier layout one block came within 0.05 % of the limit. The locked 40 seeds now give the best block of the seven, so the margin in the table above is partly the draw, and a change that moves the offset sigma up by even a few percent should be expected to fail the row.

## Differential block sign-off

The block differential_multiplier holds two stacks of the stacked cell's topology on one divider. The forward stack drives zp and the reversed stack, whose x copies are exchanged in both halves, drives zn, so the output is Id = I(zp) - I(zn) = 8 Kn x y in the ideal form (the interface document gives its pins). Both stacks must share the 300 uA budget, so the sizer solved the block afresh (Sizing, Differential block sizing check result). Each stack runs at about half the single cell's current on longer devices:

| device | stacked cell | each stack of the block |
|---|---|---|
| triode, M1 to M4 | 11.86 / 10 um, two fingers | 11 / 17.5 um, two fingers |
| follower, M5 to M8 | 18.6 / 12.5 um, two fingers | 11.98 / 15 um, two fingers |
| gate area of one stack | 1,404 um2 | 1,489 um2 |

The figures below are from the `signoff run signoff/differential_multiplier.toml` of the CI job of commit 0521ece (a fresh clone's `.ci/run` under `taskset -c 0,1`, Run times) on the extracted block, which ended in SIGNOFF PASS with DRC, LVS, extraction, the lock, the `[[rebuilt]]` sizes and the three fault entries passing and every row met at all 63 points. The spec rows took 1,345 s there, on two cores shared with the stacked cell's run. The differential_multiplier datasheet is written from this run by `make datasheet`, with the transfer curves of Id and of each output and the output common mode under mismatch.

| row | limit | worst, extracted | where |
|---|---|---|---|
| supply_current | at most 300 uA | 289.9 uA | slow_nmos_fast_pmos, 5.0 V, -40 C |
| triode_margin | at least 50 mV | 62.7 mV | fast_nmos_slow_pmos, 3.0 V, -40 C |
| follower_margin | at least 50 mV | 584.4 mV | slow_nmos_fast_pmos, 3.0 V, 125 C |
| linearity | at most 3 % | 1.67 % | fast_nmos_slow_pmos, 3.3 V, -40 C |
| output_balance | at least 0.99 | 1 | every point |
| x_feedthrough | at most 3 % | 5.9e-8 % | typical, 5.0 V, 125 C |
| y_feedthrough | at most 3 % | 5.6e-8 % | typical, 5.0 V, 125 C |
| offset, mean +/- 3 sigma of 40 samples | -10 to +10 % | -4.39 / +5.32 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| bandwidth | at least 10 MHz | 385.3 MHz | fast_nmos_slow_pmos, 3.0 V, 125 C |
| x_feedthrough_mismatch (stretch) | -3 to +3 % | -0.79 % | typical, 5.0 V, 125 C |
| y_feedthrough_mismatch (stretch) | -3 to +3 % | +0.44 % | typical, 5.0 V, 125 C |
| output_common_mode (stretch) | -10 to +10 % | -2.84 % | typical, 5.0 V, 125 C |
| k_temperature_ratio (stretch) | at most 1.5 | 2.646, missed | fast_nmos_slow_pmos, 3.3 V |
| area (stretch) | at most 20,000 um2 | 32,654 um2, missed | |

Kd at tt 27 C is 251.0 uA/V2 at 3.3 V and 221.0 uA/V2 at 5.0 V (full scale 5.65 and 4.97 uA), so each stack's Km is a little over half of the single cell's 234.2 and 205.9 uA/V2. In the sizer's solve (`make differential-sizes`) the offset row set the least width, the triode margin bounded the follower-to-triode ratio at 1.271, and the supply was left 5.0 uA inside its guard band. On the extracted block the supply comes closest to its limit, 10.1 uA under it, and the triode margin is 12.7 mV over its own. The output balance reads 1 to six digits at every point, so the two stacks give equal and opposite gains after extraction.

Both stretch misses are listed in signoff/pending. k_temperature_ratio is the stacked cell's figure, because each stack's Km follows the carrier mobility in the same way, and the temperature-compensation study addresses it. The area misses because each stack keeps the single cell's array lengths (the longer triode devices make them longer still) and the two stacks stand side by side. A block that met 20,000 um2 would need shorter devices, and the supply row, which binds, needs the long ones at this current.

The offset compares with the single cell's as the plan expects. Two independent stacks add their offset currents as sqrt(2) times one stack's, while the full scale doubles, so at equal mismatch per stack the block's offset in % of full scale should be 1/sqrt(2), or 0.71, of the single cell's. The block's sigma is 1.62 % (mean 0.46 %), and the single cell's at the same point, also from 40 samples, is 2.22 % (see Sign-off), a ratio of 0.73. Its gate area per stack is 6 % larger, which by itself would give about 0.69. The 40-sample blocks of the single cell's 300-sample run spread its worse side from 7.41 to 8.72 %, so the two figures agree within the draw.

| fault entry | patch | caught by |
|---|---|---|
| uncrossed_reversed_stack | the reversed stack's x copies not exchanged, in the cell table, so schematic and layout agree | spec:output_balance, -6.5e-9 (63 points outside) |
| uncrossed_reversed_stack_layout | the same change in the assembly alone | LVS, on n1r to n4r |
| uncrossed_reversed_stack_layout_check | the same | `make differential-layout-check`, "gate xp_hi_r, diffusions n1r and zn, expected gate xn_hi_r" |

## Temperature-compensated Km

Km of the stacked cell falls by 2.65 from -40 to 125 C, and nearly all of that is the triode's Kn, which falls by 2.55 to 2.61 (about (T2/T1)^1.77). The follower's gain A = gm,f / (gm,f + gds,t) moves by 1.5 % at most, because both conductances follow the mobility and both thresholds fall together. A ratio of 1.5 therefore needs A to rise with heat by about 1.77, where it is flat today. The study temperature_compensation (its results, six `signoff sim` runs on the schematic at commit b4ac179, each with the locked limits unchanged, so that every binding row is read beside the ratio) tried three schemes:

| scheme | run | k_temperature_ratio, schematic | added block, by estimate |
|---|---|---|---|
| as designed | baseline | 2.647 | none |
| (a) follower-to-triode W/L alone, follower 22.4/15 um | ratio | 2.646 | none |
| (b) y common mode rising against x's with heat, design sizes | shift | 1.508 | y common-mode generator, about 10 uA |
| (b) the same, follower re-chosen at 19/10 um | shift_ratio | 1.220 | y common-mode generator, about 10 uA |
| (b) one shift for every supply, follower 19/10 um | shift_common | 1.827 | y common-mode generator, about 10 uA |
| (c) ratio-metric output through eight triode devices | ratiometric | 1.494 | VDD/2 reference buffer, about 20 uA |

The W/L ratio sets A alike at every temperature, so it can't help. The ratio-metric load cancels the mobility, but its output is a voltage of a few millivolts full scale and needs a reference buffer whose offset appears at the output in full. A y common mode that rises against x's with heat raises the triode's Vds when hot, which shrinks gds,t and lifts A. With the follower re-chosen at 19/10 um it gives 1.22 at slow_nmos_fast_pmos, 5.0 V (run shift_ratio), against 1.225 predicted on the tables, and every binding row holds in the same run, the supply at 225.1 uA before the generator's current.

We build scheme (b) next. It needs a y common-mode generator as a block of its own, about 10 uA by estimate, whose shift runs from -200 mV at -40 C to +125 mV at 125 C at 3.0 V and from -350 to +350 mV at 5.0 V. Its slope must follow the supply as well, because one shift for every supply gives 1.83. The generator is neither designed nor simulated yet, and the study made the shift with ideal sources, so its own mismatch is not in these figures.

## Run times

CI must end within 60 minutes on a 2-core machine. A fresh clone of commit 0521ece, with the shared folder beside it, ran `.ci/run` under `taskset -c 0,1` and ended with exit 0 in 2,545 s (42 min 25 s). Its log was stamped line by line with the seconds since the start, and the stages below are read from those stamps. The machine's other six cores were busy with other runs at the time (the temperature study and both sizing checks of Sizing), which slowed the job: the same sign-offs took 1,906 s side by side on an otherwise idle machine (below).

| stage | what runs | time |
|---|---|---|
| venv | `pip install -e '.[test]'` into a new .venv | 19 s |
| unit tests | 993 cases | 66 s |
| builds | equations, 15 device tables, the three sizes, netlists and benches of both cells, both layouts and their layout checks | 35 s |
| both sign-offs side by side | `make signoffs` | 2,207 s |
| of which the block's run | lock, rebuilt 0 s, DRC 20 s, LVS 7 s, PEX 6 s, spec 1,345 s, faults 106 s | 1,452 s |
| of which the stacked cell's run | lock, rebuilt 0 s, DRC 14 s, LVS 3 s, PEX 2 s, spec 1,056 s, faults 1,149 s | 2,207 s |
| reference comparison | `make reference` | 217 s |
| coupling checks | `make coupling` and `make differential-coupling` | under 1 s |
| whole job | `.ci/run` | 2,545 s |

The stacked cell's fault entries set the length of the job. signoff runs a fault's simulations one at a time, so the half_triode_width_offset entry, which repeats the offset row's 2,520 runs, keeps one core busy for about 13 minutes (755 s) after the block's run has ended, and the job leaves about 17 minutes of the hour unused.

To see what running the two sign-offs side by side gives, the same clone then ran them twice more under `taskset -c 0,1` while the rest of the machine was idle but for one core, which ran the deck timing of Deck cost of the block during the first five minutes. One after the other, the block first (`make differential-signoff`, then `make signoff`), the block took 725 s (spec 647 s, faults 63 s) and the stacked cell 1,390 s (spec 482 s, faults 896 s), 2,115 s together. Side by side (`make signoffs`), the two took 1,906 s (block spec 1,137 s and faults 61 s, stacked cell spec 907 s and faults 995 s). Side by side saves 209 s, or 10 %. The gain is small because the two spec groups only share the two cores, and only the stacked cell's serial fault phase leaves a core idle, which the block's run can fill only until it ends. `make test` keeps them side by side, and the job fits the hour either way.

### Eight cores

Measured on this machine (8 cores) with the venv in place, each step from an empty output folder, while nothing else ran. The unit tests, the sign-off and the whole job are from the .ci/run of a fresh clone at commit 618f358, which ended with exit 0 and SIGNOFF OPEN. The steps above them were measured at earlier commits whose steps were the same.

| step | command | time |
|---|---|---|
| equations | `make equations` | 4.7 s (no ngspice) |
| device tables, 15 decks | `make tables WORKERS=2` | 31 s |
| device tables, 15 decks | `make tables WORKERS=8` | 10 s |
| kit figures and sizes, 40 decks and 360 candidates | `make sizes WORKERS=2` | 22 s |
| kit figures and sizes | `make sizes WORKERS=8` | 15 s |
| schematic, symbol and five testbenches | `make schematics benches` | 1.1 s |
| device views and cell layout | `make gds` | 1.4 s |
| layout check | `make layout-check` | 0.7 s |
| unit tests, 702 cases | `make unit` | 52 s |
| sign-off: spec rows at every corner, 2,520 offset runs included | part of `signoff run` | 124 s |
| sign-off: the seven fault entries | part of `signoff run` | 896 s |
| parallel reference's kit figures and sizes, 233 candidates | `make reference-sizes WORKERS=2` | 14.2 s, with other work running (sizing notes, Parallel reference) |
| reference comparison: 189 bench runs and 360 offset runs on the reference, 63 on the stacked schematic | `make reference WORKERS=2` | 118 s |
| coupling check | `make coupling` | under 1 s |
| both datasheets and their twelve plots (outside CI) | `make datasheet` | 9.7 s, at commit 0521ece in the CI job's clone, from that job's runs |
| sizing check, one round | `make verify-sizes WORKERS=8` (outside CI) | 175 s |
| whole CI job on a fresh clone, venv install included | `.ci/run` | 19 min 47 s |

The half_triode_width_offset fault entry takes about 16 minutes on any machine, because its simulations run one at a time.

### Deck cost of the block

Each bench of both cells was run on its schematic at every point with one worker, `signoff sim -j 1 --out build/deck_timing/CELL/BENCH signoff/CELL.toml BENCH --schematic`, and the offset bench with 40 samples at its worst point (`--samples 40 --corner slow_nmos_fast_pmos --at vdd=5.0 --at temp=125`). The runs were made on one core at commit 0521ece while the two sign-offs of the same commit ran one after the other on two other cores. The time per run below is the command's wall time over its runs, so it includes signoff's own handling of each run. A first pass of the same commands, while all eight cores were busy, took 0.30 to 1.06 s a run, so only figures of one pass should be set side by side.

| bench | runs | stacked cell | block |
|---|---|---|---|
| transfer | 63 | 0.62 s | 0.63 s |
| region | 63 | 0.46 s | 0.51 s |
| bandwidth | 63 | 0.62 s | 0.49 s |
| tempco | 21 | 0.94 s | 0.79 s |
| offset | 40 | 0.40 s | 0.32 s |

The block's sixteen devices cost no more than the cell's eight. Run directly with `ngspice -b` on one core, ngspice takes 0.26 to 0.31 s for one transfer deck of either cell (slow, 5.0 V, 27 C, three runs each, from the folders above), and 0.14 to 0.17 s of that is reading the kit's models and starting up, which the same deck with the cell replaced by two resistors also takes. The rest of the 0.63 s per run is signoff's own handling and the post script. The spec group of either cell is 189 transfer, region and bandwidth runs, 21 tempco runs and 2,520 offset runs, about 920 s (block) and 1,140 s (stacked cell) of one core on the schematic, of which the offset takes 87 to 89 %. On the extracted block the same group took 647 s on two cores in the block's own sign-off (Run times), or at most about 1,300 core-seconds, so the extracted decks cost at most about 40 % more than the schematic ones.
