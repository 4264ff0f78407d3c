# Multiplier studies

The first cut of the stacked multiplier's triode devices and followers was sized by these ngspice studies, before the sizer (`make sizes`) took over design/sizes.toml. The first cut is kept as tests/cases/sizes_first_cut.toml. We started from the early sizes, with the triode devices M1 to M4 at W/L = 10/10 um and the followers M5 to M8 at 10/5 um. The follower was lengthened until the triode margin held at the lowest supply (10/9 um), and then every W and L was scaled until the offset row held, which gave the 10/10 and 10/9 pair scaled by 1.75. Every device has two fingers in every study. Each study writes its figures to results.md in its own folder, and the paragraphs below say what each one asked and what we took from it.

| study | triode W/L (um) | follower W/L (um) |
|---|---|---|
| early_sizes, follower_gradient, offset_corners | 10/10 | 10/5 |
| follower_length | 10/10 | 10/5 to 10/9 |
| offset_follower_length | 10/10 | 10/9 |
| scaled_first_cut | 15/15, 17.5/17.5 and 20/20 | 15/13.5, 17.5/15.75 and 20/18 |
| placement_gradient, vcm_error, body_tie_follower, crossings | design/sizes.toml | design/sizes.toml |
| temperature_compensation | design/sizes.toml | design/sizes.toml, 22.4/15 and 19/10 |

## Running a study

Each study is rerun with make from the top of the repository, and make creates the project's venv first if it is missing:

```
make -C studies/early_sizes
```

make reruns a study when its run.py, the dramul package, design/sizes.toml or the limits file change. `make -B` forces a rerun and `make clean` removes the runs. Two ngspice processes run at a time unless `DRAMUL_WORKERS` says otherwise. Every run gets its own folder under the study's runs/ (not committed) with its deck, .spiceinit, log and raw file. placement_gradient also needs the unit placements that `make gds` and `make differential-gds` write beside the layouts, and its Makefile builds them when they are missing.

## How the decks are built

The decks come from dramul/study.py, and each run.py keeps only its own conditions and tables. The cell's eight devices are taken from the package's device table at the sizes of a sizes file (or a copy with other W, L or fingers), placed at the top level of the deck so that probes such as `@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]` reach them. An ideal source holds z at VDD/2 and another holds vcm at VDD/2. Behavioural sources build the eight gate copies from x, y, V(z) and V(vcm), as the interface asks of the driver. An ideal resistor from vdd to vss stands in for the divider, at the divider's squares times the nominal 2 kohm a square of res_xhigh_po, so that the supply figure includes its current.

One nested DC sweep covers the 13x13 grid (x and y from -150 to +150 mV in 25 mV steps) and saves vgs, vds, vth and vdsat of every instance at each point. Km is the least-squares fit of Iout = Km x y with no offset term, full scale is Km (150 mV)^2, and every percentage is of that full scale. The triode margin (Vgs - Vth) - Vds and the follower margin Vds - Vdsat are read at the four corners of the input square. Where two devices tie to within 1 uV, the first by name is reported. Supply points, temperatures, the passives of the slow_passives_high corner and every limit come from the locked limits file.

The kit's models are loaded as signoff loads them, from the continuous parameter, model and corner files (dramul/spice.py), which takes about 0.2 s a deck here. Earlier runs loaded sections of the continuous library file instead and used a fixed 1.16 Mohm for the divider (1.159 Mohm from the sizes file now), and every figure in the results agreed to the printed digits when the studies moved over. A seed switches the kit's mismatch on and fixes the draw with `.option seed=N`. The draws are made while the netlist is read, and a `set rndseed` in .spiceinit or in the control block did not repeat from run to run with ngspice 45. tests/test_study_seeds.py runs one seed twice and a second seed once to show that the figures repeat and differ as they should.

## early_sizes

The early sizes at 5.0 V tt 27 C, 5.0 V ff -40 C, 3.0 V ss -40 C and the typical corner (3.3 V tt 27 C), plus one 5.0 V tt 27 C run with single-finger triode devices to compare with an earlier hand figure of the supply, which agrees only without the divider. The least margins fall at M1 and M5 at x = -150 mV, y = +150 mV. The supply at 5.0 V ff -40 C stays more than 5 % under the row, so the longer triode lengths that run.py holds in reserve were not run. The triode margin at 3.0 V ss -40 C misses its row, and that is the question follower_length takes up.

## follower_gradient

A 1 mV threshold step between the upper and the lower pair at 5.0 V tt 27 C, once on the followers and once on the triode devices, each applied through series gate sources and through the instances' delvto. The follower step moves Iout(0, 0) by about as much as the triode step, so the followers need a common-centroid placement as much as the triode devices do (see the second review of the plan, "Followers outside the common centroid"). Note that a series gate source reads low against delvto, because BSIM4 also uses Vth in its mobility term. The kit's mismatch acts through delvto, so the delvto rows are the ones to use.

## offset_corners

Forty mismatch seeds at tt and the same forty at ff, at 5.0 V 27 C. A seed draws the same mismatch at both corners, so the samples pair up and the results give the ratio seed by seed. The spread at ff is only slightly larger than at tt, so running the offset samples at every corner (see the second review of the plan, "Offset checked at the typical corner only") changes the figure little at ff. The ff corner was not run at -40 C or 125 C.

## follower_length

The follower length is swept from 5 to 9 um at W = 10 um with the triode devices at 10/10 um, at the bounding conditions of dramul/study.py: 3.0 V ss, sf and fs at -40 C and ss at 125 C for the margins, 5.0 V ff -40 C for the supply, and 5.0 V tt 27 C and 3.0 V ss -40 C for the transfer. A length meets the rows if its least triode margin keeps a 30 mV guard above the row, its follower margin meets the row and the supply stays under the row. Only the 9 um follower does, and the tightest condition is fs -40 C rather than ss -40 C. The longer follower lowers Km, so the offset had to be run again at that size (offset_follower_length).

## offset_follower_length

The 10/10 and 10/9 pair under mismatch, forty seeds at tt and 5.0 V at each of -40, 27 and 125 C. It misses the offset row, by most at 125 C where the full scale is smallest, which started scaled_first_cut.

## scaled_first_cut

Every W and L of the 10/10 and 10/9 pair is multiplied by 1.5, 1.75 and 2. The W/L ratio stays put, so the currents and Km hold while the threshold sigma falls as 1/s and the gate capacitance grows as s^2. Each scale gets the bounding grids of follower_length, the forty-seed offset runs of offset_follower_length and four AC runs for the bandwidth. All three scales meet the rows, the offset spread follows 1/s and the bandwidth follows 1/s^2. We took s = 1.75 as the first cut, which keeps about 30 % of guard to the offset row at 125 C for the scatter between two 40-sample sets. The larger s = 2 would leave more margin, but its layout is over the area row.

The bandwidths come from device capacitance alone, because the cell has no capacitors of its own and the decks leave AD, AS, PD and PS at zero. The layout wiring is not in these decks, so the bandwidth row must be measured on the extracted netlist.

## placement_gradient

The unit positions are read from the placement that the layout build writes, and every unit of the design sizes is simulated as an instance of its own. A linear threshold gradient is applied through each unit's delvto, 1 mV across the follower array in x or in y and zero at the centre of the device units, and compared with a 1 mV follower step and with the followers unmatched (M5 and M7 in the left columns, M6 and M8 in the right). The drawn placement (M5 M6 M8 M7 over M7 M8 M6 M5) keeps every device's two units about the array's centre, one in each row, so both gradients leave the pair differences at zero. Iout(0, 0) moves by 0.017 nA under the x gradient, under 0.001 % of full scale, a second-order remainder of the units' unequal distances from the centre. The unmatched placement moves it by 2 %. The results list every follower unit's position in both placements.

The study also runs the differential block at design/differential_sizes.toml on the placement that `make differential-gds` writes, under the stacked cell's gradients in uV/um, and reports I(zp), I(zn) and Id = I(zp) - I(zn) at (0, 0) with each output's gain. The x gradient moves both outputs by about 12 pA, and the mirrored stacks cancel all but 0.16 pA of it in Id (3e-6 % of full scale). The y gradient leaves every output at the femtoampere level.

## vcm_error

The run behind finding R1 of the design review table. vcm is moved 5 mV above and below VDD/2 at 5.0 V tt 27 C with the design sizes, while every input copy is built from V(vcm) and z stays at VDD/2. Both halves move together, so Iout(0, 0) stays at zero to the printed digits and only the full scale moves. run.py exits non-zero, and so fails the make, if |Iout(0, 0)| reaches 0.5 % of full scale.

## body_tie_follower

The runs behind the follower_margin miss of finding R7. Three upper-half p+ rings are moved to vss in turn, M1's with the committed fault patch tests/faults/upper_body_tie_to_ground.patch and M3's and M5's with the two patches in the folder. It simulates the extracted cell through signoff rather than decks from dramul/study.py. run.py copies the tracked tree into runs/NAME once a patch and once unpatched, builds each copy with make, checks it with `signoff run --only drc,lvs` and runs the region bench in it with `signoff sim` at every corner, supply and temperature. signoff sim extracted and simulated every patched copy although its LVS fails. Every copy passes DRC, and each patched one fails LVS on its moved body. The least follower margin falls from 591.2 mV (run baseline) to 482.1 mV with M1's or M3's tie on vss (runs m1_tie_on_vss and m3_tie_on_vss) and stays at 591.2 mV with M5's (run m5_tie_on_vss), whose own margin grows, so no body tie comes near the 50 mV row. The whole study took 2 min 2 s by make here, while a sign-off run of the project shared the machine.

## crossings

The shortest benches of both cells at the corners where the passives cross the transistors, run once outside CI. The locked specification already holds ss at -40 C and ff at 125 C at every supply, so the slow and cold and the fast and hot points are locked points, and only the six passive crossings are new: ff with res and cap high, ss with both low, and sf and fs each with both high and with both low. corners.toml lists them. crossings.toml includes it beside signoff/stacked_multiplier.toml, crossings_reference.toml beside signoff/parallel_reference.toml, and `signoff validate` accepts both. One `signoff sim` a cell then covers the seven locked corners and the six crossings at every supply and temperature: the transfer and region benches on the extracted stacked cell, and the transfer bench on the reference's schematic, each with its own `--out` under build/crossings and `-j 3`.

Both cells meet every bounded row at every crossing (runs stacked and reference at commit e113a88). The DC benches see the passives only through the divider, so a crossing changes the supply by at most 0.70 uA and the margins by at most 0.001 mV against the locked corner of the same devices, and leaves the linearity and full scale where they were. The stacked cell's worst supply rises from 273.7 uA (slow_nmos_fast_pmos) to 274.4 uA (slow_nmos_fast_pmos_passives_low), both at 5.0 V and -40 C, and the reference's from 288.0 to 288.7 uA at the same points. The whole study took 1 min 10 s by make here.

## temperature_compensation

The study behind the temperature-compensated Km. model.py reads Kn, A and Km at every corner, supply and temperature from the sizer's tables at the design sizes, and run.py holds them against the tempco bench of the stacked cell's own configuration. Kn falls by 2.55 to 2.61 from -40 to 125 C and A stays within 1.5 %, so nearly all of Km's fall of 2.65 is the triode's mobility. The schemes are run through `signoff sim` on the schematic, each with a configuration that includes the locked limits file, so every binding row is read beside k_ratio. They are (a) the follower-to-triode W/L alone, (b) a y common mode that rises against x's with heat (at the design sizes, with the follower re-chosen, and with one shift for every supply), and (c) a ratio-metric output through a triode-device load. The last one is simulated as a cell of its own, ratiometric_multiplier, whose rows (ratiometric.rows.toml) are generated from the locked rows by the same generator as the reference's.

The W/L alone leaves the ratio at 2.65. The shifted y common mode with the follower re-chosen at 19/10 um gives 1.22 with every binding row held (run shift_ratio at commit b4ac179), and it is the scheme for the next block. Its shift must grow with the supply as well as with temperature, because one shift for every supply gives 1.83. The ratio-metric load reaches 1.49 with a voltage output. The study needs `make tables sizes schematics benches` first, and its six runs and the table model took about 39 min by make here on two cores. tests/test_temperature_compensation.py holds A, Kn, the load's conductance and the predicted ratio against second simulations.
