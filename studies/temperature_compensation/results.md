# Temperature-compensated Km

Written by run.py. Every run below was made from the top of the repository at commit b4ac179. No tracked file differed from it. Each `signoff sim` runs the five benches of its configuration on the schematic at the seven locked corners, at 3.0, 3.3 and 5.0 V and -40, 27 and 125 C, with 40 offset samples a point, and leaves spec/values.csv in its --out folder. Every configuration includes the stacked cell's locked limits file unchanged, and the logs are in runs/NAME.log.

| run | configuration | command | exit | time (s) |
|---|---|---|---|---|
| baseline | signoff/stacked_multiplier.toml | `signoff sim signoff/stacked_multiplier.toml transfer region offset bandwidth tempco --schematic -j 6 --out build/temperature_compensation/runs/baseline` | 0 | 147 |
| ratio | studies/temperature_compensation/ratio.toml | `signoff sim studies/temperature_compensation/ratio.toml transfer region offset bandwidth tempco --schematic -j 6 --out build/temperature_compensation/runs/ratio` | 0 | 135 |
| shift | studies/temperature_compensation/shift.toml | `signoff sim studies/temperature_compensation/shift.toml transfer region offset bandwidth tempco --schematic -j 6 --out build/temperature_compensation/runs/shift` | 0 | 142 |
| shift_ratio | studies/temperature_compensation/shift_ratio.toml | `signoff sim studies/temperature_compensation/shift_ratio.toml transfer region offset bandwidth tempco --schematic -j 6 --out build/temperature_compensation/runs/shift_ratio` | 0 | 142 |
| shift_common | studies/temperature_compensation/shift_common.toml | `signoff sim studies/temperature_compensation/shift_common.toml transfer region offset bandwidth tempco --schematic -j 6 --out build/temperature_compensation/runs/shift_common` | 0 | 136 |
| ratiometric | studies/temperature_compensation/ratiometric.toml | `signoff sim studies/temperature_compensation/ratiometric.toml transfer region offset bandwidth tempco --schematic -j 6 --out build/temperature_compensation/runs/ratiometric` | 1 | 140 |

Each run is judged from its values.csv. signoff sim exits 1 on the ratio-metric cell because it reports the locked rows, which name stacked_multiplier, as not measured there. In every run the tempco bench's Km at each temperature agrees with the transfer bench's km row at that temperature to 0.000 % or better, so the shifted y copies follow the temperature of the run in both benches.

## Where the temperature dependence comes from

The triode branch gives Iout = 4 Kn x dVds/dy, and the follower passes y to the triode's drain with the gain A = gm,f / (gm,f + gds,t). We read each factor from the sizer's tables at the design sizes (triode 11.86/10 um, follower 18.6/12.5 um). Kn is the triode's gm over its Vds at the centre of the input square, A is the slope of the triode's drain against y there (the branch solved 25 mV either side of y = 0), Km is the sizer's least-squares fit over the grid, and c = Km / (4 Kn A) is what the two factors leave (0.81 to 0.85). The schematic's Km comes from the tempco bench of run baseline.

| corner | supply (V) | Kn (uA/V2), -40 C | Kn (uA/V2), 27 C | Kn (uA/V2), 125 C | A, -40 C | A, 27 C | A, 125 C | Km tables (uA/V2), -40 C | Km tables (uA/V2), 27 C | Km tables (uA/V2), 125 C | Km schematic (uA/V2), -40 C | Km schematic (uA/V2), 27 C | Km schematic (uA/V2), 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 3 | 204.5 | 132.8 | 80.0 | 0.5454 | 0.5422 | 0.5400 | 375.1 | 240.2 | 142.5 | 374.9 | 240.2 | 142.5 |
| typical | 3.3 | 202.9 | 131.2 | 78.6 | 0.5423 | 0.5399 | 0.5368 | 366.2 | 233.9 | 138.5 | 365.9 | 233.9 | 138.6 |
| typical | 5 | 182.9 | 118.0 | 70.2 | 0.5366 | 0.5352 | 0.5340 | 320.1 | 205.6 | 121.9 | 319.0 | 205.3 | 121.8 |
| slow | 3 | 202.3 | 131.4 | 79.2 | 0.5483 | 0.5447 | 0.5404 | 373.9 | 239.5 | 142.0 | 373.5 | 239.3 | 142.0 |
| slow | 3.3 | 200.9 | 129.9 | 77.9 | 0.5421 | 0.5420 | 0.5384 | 365.2 | 233.1 | 138.0 | 364.7 | 233.0 | 138.0 |
| slow | 5 | 181.1 | 116.9 | 69.5 | 0.5379 | 0.5365 | 0.5353 | 318.3 | 204.5 | 121.2 | 317.2 | 204.1 | 121.1 |
| fast | 3 | 206.7 | 134.1 | 80.8 | 0.5427 | 0.5399 | 0.5379 | 376.2 | 240.9 | 143.0 | 376.3 | 241.0 | 143.1 |
| fast | 3.3 | 205.0 | 132.5 | 79.4 | 0.5400 | 0.5378 | 0.5363 | 367.3 | 234.7 | 139.1 | 367.2 | 234.8 | 139.2 |
| fast | 5 | 184.7 | 119.2 | 70.8 | 0.5353 | 0.5339 | 0.5327 | 321.8 | 206.7 | 122.5 | 320.8 | 206.4 | 122.4 |
| slow_nmos_fast_pmos | 3 | 205.0 | 133.1 | 80.2 | 0.5414 | 0.5390 | 0.5373 | 372.4 | 238.5 | 141.7 | 372.7 | 238.8 | 141.9 |
| slow_nmos_fast_pmos | 3.3 | 203.4 | 131.5 | 78.8 | 0.5393 | 0.5373 | 0.5360 | 363.8 | 232.6 | 137.9 | 363.8 | 232.8 | 138.1 |
| slow_nmos_fast_pmos | 5 | 183.3 | 118.2 | 70.2 | 0.5356 | 0.5351 | 0.5332 | 319.8 | 205.5 | 121.7 | 318.9 | 205.2 | 121.7 |
| fast_nmos_slow_pmos | 3 | 203.8 | 132.4 | 79.9 | 0.5464 | 0.5437 | 0.5408 | 377.5 | 241.9 | 143.4 | 376.9 | 241.6 | 143.2 |
| fast_nmos_slow_pmos | 3.3 | 202.5 | 130.9 | 78.5 | 0.5430 | 0.5405 | 0.5389 | 369.0 | 235.4 | 139.2 | 368.2 | 235.1 | 139.1 |
| fast_nmos_slow_pmos | 5 | 182.5 | 117.9 | 70.1 | 0.5366 | 0.5362 | 0.5342 | 320.3 | 205.8 | 122.0 | 319.1 | 205.3 | 121.9 |
| fast_passives_low | 3 | 206.7 | 134.1 | 80.8 | 0.5427 | 0.5399 | 0.5379 | 376.2 | 240.9 | 143.0 | 376.3 | 241.0 | 143.1 |
| fast_passives_low | 3.3 | 205.0 | 132.5 | 79.4 | 0.5400 | 0.5378 | 0.5363 | 367.3 | 234.7 | 139.1 | 367.2 | 234.8 | 139.2 |
| fast_passives_low | 5 | 184.7 | 119.2 | 70.8 | 0.5353 | 0.5339 | 0.5327 | 321.8 | 206.7 | 122.5 | 320.8 | 206.4 | 122.4 |
| slow_passives_high | 3 | 202.3 | 131.4 | 79.2 | 0.5483 | 0.5447 | 0.5404 | 373.9 | 239.5 | 142.0 | 373.5 | 239.3 | 142.0 |
| slow_passives_high | 3.3 | 200.9 | 129.9 | 77.9 | 0.5421 | 0.5420 | 0.5384 | 365.2 | 233.1 | 138.0 | 364.7 | 233.0 | 138.0 |
| slow_passives_high | 5 | 181.1 | 116.9 | 69.5 | 0.5379 | 0.5365 | 0.5353 | 318.3 | 204.5 | 121.2 | 317.2 | 204.1 | 121.1 |

| corner | supply (V) | Kn(-40) / Kn(125) | A(-40) / A(125) | c(-40) / c(125) | Km(-40) / Km(125), tables | k_ratio, schematic |
|---|---|---|---|---|---|---|
| typical | 3 | 2.555 | 1.0100 | 1.0200 | 2.632 | 2.6304 |
| typical | 3.3 | 2.581 | 1.0101 | 1.0141 | 2.644 | 2.6409 |
| typical | 5 | 2.606 | 1.0048 | 1.0031 | 2.627 | 2.6198 |
| slow | 3 | 2.554 | 1.0146 | 1.0162 | 2.633 | 2.6307 |
| slow | 3.3 | 2.580 | 1.0068 | 1.0188 | 2.646 | 2.6434 |
| slow | 5 | 2.604 | 1.0048 | 1.0034 | 2.626 | 2.6192 |
| fast | 3 | 2.557 | 1.0089 | 1.0199 | 2.631 | 2.6294 |
| fast | 3.3 | 2.582 | 1.0070 | 1.0159 | 2.641 | 2.6384 |
| fast | 5 | 2.607 | 1.0048 | 1.0028 | 2.627 | 2.6203 |
| slow_nmos_fast_pmos | 3 | 2.557 | 1.0077 | 1.0201 | 2.628 | 2.6267 |
| slow_nmos_fast_pmos | 3.3 | 2.583 | 1.0063 | 1.0149 | 2.638 | 2.6351 |
| slow_nmos_fast_pmos | 5 | 2.610 | 1.0045 | 1.0027 | 2.629 | 2.6217 |
| fast_nmos_slow_pmos | 3 | 2.552 | 1.0104 | 1.0212 | 2.633 | 2.6312 |
| fast_nmos_slow_pmos | 3.3 | 2.579 | 1.0077 | 1.0196 | 2.650 | 2.6469 |
| fast_nmos_slow_pmos | 5 | 2.602 | 1.0045 | 1.0042 | 2.625 | 2.6182 |
| fast_passives_low | 3 | 2.557 | 1.0089 | 1.0199 | 2.631 | 2.6294 |
| fast_passives_low | 3.3 | 2.582 | 1.0070 | 1.0159 | 2.641 | 2.6384 |
| fast_passives_low | 5 | 2.607 | 1.0048 | 1.0028 | 2.627 | 2.6203 |
| slow_passives_high | 3 | 2.554 | 1.0146 | 1.0162 | 2.633 | 2.6307 |
| slow_passives_high | 3.3 | 2.580 | 1.0068 | 1.0188 | 2.646 | 2.6434 |
| slow_passives_high | 5 | 2.604 | 1.0048 | 1.0034 | 2.626 | 2.6192 |

Kn falls by 2.55 to 2.61 from -40 to 125 C. That is (T2/T1)^1.77, steeper than the (T2/T1)^1.5 of the plan (a factor of 2.23). A falls by at most 1.5 % and c by at most 2.1 %. The follower's gm and the triode's gds both follow the mobility, and the two overdrives move together because both thresholds fall with heat, so A holds. Nearly all of Km's change is Kn's, and the fall of about 1.2 in A that the plan inferred from a Kn ratio of 2.2 is not there.

The tables give a worst Km ratio of 2.650 (fast_nmos_slow_pmos, 3.3 V) and the schematic 2.6469 (fast_nmos_slow_pmos, 3.3). Kn can't be held, because it is the mobility of the devices that multiply. To reach 1.5, the gain that carries y into the triode (A, or whatever scales the output) must instead rise with heat by a factor of 1.77 from -40 to 125 C, where today it is flat. Every scheme below either makes A rise with heat or divides the output by a second mobility.

## Schemes

Every row was read in the same run as the ratio. The table gives each row's worst figure over the 63 points of the schematic (for offset and the mismatch feedthroughs, the two ends of mean +/- 3 sigma).

| row | limit | baseline | where | ratio | where | shift | where | shift_ratio | where | shift_common | where | ratiometric | where |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| k_temperature_ratio | at most 1.5 | 2.647 (missed) | fast_nmos_slow_pmos, 3.3 | 2.646 (missed) | fast_nmos_slow_pmos, 3.3 | 1.508 (missed) | slow_nmos_fast_pmos, 3.0 | 1.220 | slow_nmos_fast_pmos, 5.0 | 1.827 (missed) | slow_nmos_fast_pmos, 5.0 | 1.494 | fast_nmos_slow_pmos, 3.0 |
| supply_current | at most 300 uA | 272.8 | slow_nmos_fast_pmos, -40, 5.0 | 273.2 | slow_nmos_fast_pmos, -40, 5.0 | 219.8 | slow_nmos_fast_pmos, -40, 5.0 | 225.1 | slow_nmos_fast_pmos, -40, 5.0 | 258.9 | slow_nmos_fast_pmos, -40, 5.0 | 272.8 | slow_nmos_fast_pmos, -40, 5.0 |
| triode_margin | at least 50 mV | 64.29 | fast_nmos_slow_pmos, -40, 3.0 | 63.48 | fast_nmos_slow_pmos, -40, 3.0 | 71.21 | fast_nmos_slow_pmos, 125, 3.3 | 65.90 | fast_nmos_slow_pmos, 125, 3.0 | 65.90 | fast_nmos_slow_pmos, 125, 3.0 | 64.28 | fast_nmos_slow_pmos, -40, 3.0 |
| follower_margin | at least 50 mV | 591.7 | slow_nmos_fast_pmos, 125, 3.0 | 591.5 | slow_nmos_fast_pmos, 125, 3.0 | 312.2 | slow_nmos_fast_pmos, 125, 3.3 | 411.7 | slow_nmos_fast_pmos, 125, 3.3 | 454.5 | slow_nmos_fast_pmos, 125, 3.0 | 597.2 | slow_nmos_fast_pmos, 125, 3.0 |
| linearity | at most 3 % | 1.700 | fast, 27, 3.0 | 1.696 | fast, 27, 3.0 | 2.366 | fast_nmos_slow_pmos, -40, 3.0 | 2.127 | fast_nmos_slow_pmos, -40, 3.0 | 2.127 | fast_nmos_slow_pmos, -40, 3.0 | 2.538 | fast, -40, 3.0 |
| x_feedthrough | at most 3 % | 1.83e-08 | slow, 125, 5.0 | 2.61e-08 | fast, 125, 5.0 | 2.26e-08 | slow_nmos_fast_pmos, 125, 5.0 | 1.23e-08 | fast_nmos_slow_pmos, 27, 5.0 | 1.52e-08 | fast, 125, 5.0 | 3.2e-08 | fast, 125, 5.0 |
| y_feedthrough | at most 3 % | 2.42e-08 | fast, 125, 5.0 | 2.63e-08 | slow, 125, 5.0 | 2.54e-08 | slow_nmos_fast_pmos, 125, 5.0 | 1.42e-08 | fast_passives_low, 27, 5.0 | 1.42e-08 | fast_passives_low, 27, 5.0 | 4.07e-08 | fast, 125, 5.0 |
| offset | -10 to 10 % | -7.84 / +7.25 | slow_nmos_fast_pmos, 125, 5.0 / slow_nmos_fast_pmos, 125, 5.0 | -6.95 / +6.39 | slow_nmos_fast_pmos, 125, 5.0 / slow_nmos_fast_pmos, 125, 5.0 | -7.87 / +7.38 | slow_nmos_fast_pmos, -40, 5.0 / slow_nmos_fast_pmos, -40, 5.0 | -7.97 / +7.49 | slow_nmos_fast_pmos, -40, 5.0 / slow_nmos_fast_pmos, -40, 5.0 | -6.94 / +6.46 | slow_nmos_fast_pmos, -40, 5.0 / slow_nmos_fast_pmos, -40, 5.0 | -7.83 / +7.23 | slow_nmos_fast_pmos, 125, 5.0 / slow_nmos_fast_pmos, 125, 5.0 |
| bandwidth | at least 10 MHz | 574.8 | fast_nmos_slow_pmos, 125, 3.0 | 487.0 | fast_nmos_slow_pmos, 125, 3.0 | 478.9 | fast_nmos_slow_pmos, 125, 3.3 | 596.8 | fast_nmos_slow_pmos, 125, 3.3 | 599.4 | fast_nmos_slow_pmos, 125, 3.0 | 52.37 | fast_nmos_slow_pmos, 125, 3.0 |
| x_feedthrough_mismatch (stretch) | -3 to 3 % | -0.80 / +0.89 | typical, 125, 5.0 / typical, 125, 5.0 | -0.76 / +0.81 | typical, 125, 5.0 / typical, 125, 5.0 | -0.96 / +1.02 | typical, 125, 3.3 / typical, 125, 3.3 | -0.92 / +1.01 | typical, 125, 5.0 / typical, 125, 5.0 | -0.85 / +0.95 | typical, 125, 5.0 / typical, 125, 5.0 | -0.80 / +0.89 | typical, 125, 5.0 / typical, 125, 5.0 |
| y_feedthrough_mismatch (stretch) | -3 to 3 % | -1.02 / +1.07 | typical, 125, 5.0 / typical, 125, 5.0 | -1.01 / +1.06 | typical, 125, 5.0 / typical, 125, 5.0 | -1.02 / +1.09 | typical, 125, 5.0 / typical, 125, 5.0 | -1.04 / +1.12 | typical, 125, 5.0 / typical, 125, 5.0 | -1.04 / +1.11 | typical, 125, 5.0 / typical, 125, 5.0 | -1.02 / +1.07 | typical, 125, 5.0 / typical, 125, 5.0 |

| run | scheme | k_ratio, tables | k_ratio, schematic | added block | its supply current | area |
|---|---|---|---|---|---|---|
| baseline | the stacked cell as designed | 2.650 at fast_nmos_slow_pmos, 3.3 V | 2.647 at fast_nmos_slow_pmos, 3.3 | none | none | 14218 um2 |
| ratio | (a) follower-to-triode W/L alone | 2.649 at fast_nmos_slow_pmos, 3.3 V | 2.646 at fast_nmos_slow_pmos, 3.3 | none | none | 16951 um2 |
| shift | (b) y common mode against temperature, design sizes | 1.512 at slow_nmos_fast_pmos, 3 V | 1.508 at slow_nmos_fast_pmos, 3.0 | y common-mode generator | about 10 uA | 14218 um2 and the generator's |
| shift_ratio | (b) y common mode against temperature, follower re-chosen | 1.225 at slow_nmos_fast_pmos, 5 V | 1.220 at slow_nmos_fast_pmos, 5.0 | y common-mode generator | about 10 uA | 13373 um2 and the generator's |
| shift_common | (b) y common mode against temperature, one shift for every supply | 1.834 at slow_nmos_fast_pmos, 5 V | 1.827 at slow_nmos_fast_pmos, 5.0 | y common-mode generator | about 10 uA | 13373 um2 and the generator's |
| ratiometric | (c) ratio-metric output through a triode-device load | 1.495 at fast_nmos_slow_pmos, 3 V | 1.494 at fast_nmos_slow_pmos, 3.0 | VDD/2 reference buffer | about 20 uA | about 16110 um2 (14218 and about 1891 for the load's units, not drawn) and the buffer's |

baseline at its worst point (fast_nmos_slow_pmos, 3.3 V): Km 368.2 uA/V2 at -40 C, 235.1 uA/V2 at 27 C, 139.1 uA/V2 at 125 C.
ratio at its worst point (fast_nmos_slow_pmos, 3.3 V): Km 369.8 uA/V2 at -40 C, 236.1 uA/V2 at 27 C, 139.8 uA/V2 at 125 C.
shift at its worst point (slow_nmos_fast_pmos, 3.0 V): Km 302.8 uA/V2 at -40 C, 253.4 uA/V2 at 27 C, 200.8 uA/V2 at 125 C.
shift_ratio at its worst point (slow_nmos_fast_pmos, 5.0 V): Km 271.9 uA/V2 at -40 C, 242.5 uA/V2 at 27 C, 222.9 uA/V2 at 125 C.
shift_common at its worst point (slow_nmos_fast_pmos, 5.0 V): Km 324.2 uA/V2 at -40 C, 242.5 uA/V2 at 27 C, 177.4 uA/V2 at 125 C.
ratiometric at its worst point (fast_nmos_slow_pmos, 3.0 V): Km 407424.0 uV/V2 at -40 C, 342064.0 uV/V2 at 27 C, 272748.0 uV/V2 at 125 C.

### (a) The follower-to-triode W/L alone (run ratio)

The follower's length (every table length) and finger width (5 to 12.5 um in 0.1 um steps) were swept with the triode devices as designed, 380 sizes on the tables. 17 of them keep every row with its guard band, and their worst k_ratio runs from 2.649 to 2.668. The least among them is the follower 22.4/15 um (W/L ratio to the triode 1.259), against 1.255 as designed, and run ratio simulates it. The ratio sets A alike at every temperature, so it can't make A rise with heat.

| follower L (um) | W/L ratio to the triode | worst k_ratio, tables | sizes that keep every row |
|---|---|---|---|
| 10 | 0.843 to 2.108 | 2.602 to 2.705 | 0 of 76 |
| 12.5 | 0.675 to 1.686 | 2.613 to 2.734 | 1 of 76 |
| 15 | 0.562 to 1.405 | 2.629 to 2.750 | 14 of 76 |
| 17.5 | 0.482 to 1.205 | 2.656 to 2.761 | 2 of 76 |
| 20 | 0.422 to 1.054 | 2.682 to 2.772 | 0 of 76 |

### (b) A y common mode that rises against x's with heat (runs shift, shift_ratio and shift_common)

The followers' gates sit a shift above the triodes' common mode, so the triode's Vds grows, gds,t = Kn (Vov,t - Vds) shrinks and A rises. On the tables the shift moves in 25 mV steps. The cold and hot shifts were searched, with the room shift on the straight line between them, for the least worst k_ratio that keeps every row with its guard band. The triode margin bounds the shift at heat, and the linearity and the bandwidth bound it at some supplies. At 5.0 V the tables end at 3.0 V of gate drive, which caps the hot shift at 350 mV. In the benches each y copy is v(vcm) + y + pwl(temper, ...) with its supply's three values, so the shift follows the run's temperature in the transfer bench and in the tempco bench's `option temp` alike.

Run shift keeps the design sizes and searches the shifts for each supply on its own. Predicted worst k_ratio: 3 V 1.512 (slow_nmos_fast_pmos, 3 V), 3.3 V 1.208 (slow_nmos_fast_pmos, 3.3 V), 5 V 1.365 (slow_nmos_fast_pmos, 5 V).

| supply (V) | shift at -40 C (mV) | shift at 27 C (mV) | shift at 125 C (mV) | slope (mV/C) |
|---|---|---|---|---|
| 3 | -75 | +25 | +175 | 1.52 |
| 3.3 | -100 | +75 | +325 | 2.58 |
| 5 | -250 | +0 | +350 | 3.64 |

Run shift_ratio also re-chooses the follower, as 19/10 um (W/L ratio to the triode 1.602), the size of a coarse sweep (every table length, fingers 6 to 12.5 um in 0.5 um steps) whose own shifts give the least worst k_ratio over the three supplies. Predicted: 3 V 1.199 (slow_nmos_fast_pmos, 3 V), 3.3 V 1.066 (slow_nmos_fast_pmos, 3.3 V), 5 V 1.225 (slow_nmos_fast_pmos, 5 V).

| supply (V) | shift at -40 C (mV) | shift at 27 C (mV) | shift at 125 C (mV) | slope (mV/C) |
|---|---|---|---|---|
| 3 | -200 | -75 | +125 | 1.97 |
| 3.3 | -250 | -75 | +200 | 2.73 |
| 5 | -350 | -75 | +350 | 4.24 |

The best shifts grow with the supply, so the generator of runs shift and shift_ratio must set its slope from the supply as well as from temperature. Run shift_common asks what one shift for every supply gives. Its follower, 19/10 um (W/L ratio to the triode 1.602), comes from the same coarse sweep with one set of shifts. Predicted: every supply 1.834 (slow_nmos_fast_pmos, 5 V).

| supply (V) | shift at -40 C (mV) | shift at 27 C (mV) | shift at 125 C (mV) | slope (mV/C) |
|---|---|---|---|---|
| 3 | -200 | -75 | +125 | 1.97 |
| 3.3 | -200 | -75 | +125 | 1.97 |
| 5 | -200 | -75 | +125 | 1.97 |

The shift needs a bias that the cell doesn't have: a y common-mode generator that makes a voltage proportional to absolute temperature (two nfet_g5v0d10v5 in weak inversion and a res_xhigh_po segment), refers it to the divider's vcm and buffers it for the driver, whose y copies then sit on this common mode instead of on vcm. Its current, about 10 uA, is an estimate for a block that was neither designed nor simulated here. Added to the worst supply current of the shifted runs (258.9 uA), it stays under the 300 uA row. The benches make the shift with ideal sources.

### (c) A ratio-metric output through a triode-device load (run ratiometric)

The output current flows through a load of 8 triode devices in parallel (94.88/10 um, gate on vdd, source and body on a VDD/2 reference), so Vout = Iout / gds,load and the mobility of Kn cancels against the load's. What is left is A and the load's overdrive, VDD/2 - Vt, which grows with heat as Vt falls, so the gain still falls with heat, most where the overdrive is least. On the tables the worst ratio is 1.495 (fast_nmos_slow_pmos, 3 V). The load's size sets the output swing and not the ratio. We kept the swing to a few millivolts with eight devices, because the load's own square law adds an even error of about Vout / (2 Vov,load) to the linearity row.

The cell ratiometric_multiplier is the stacked cell (its own .subckt, unchanged) and the load in one netlist, built by schemes.py from the stacked cell's netlist. Its benches are the project's decks with the cell's extra pin zref held at VDD/2, z left free and V(z) - V(zref) read by a 1 S sense into the posts' i(vz), so its km and full-scale figures read uV/V2 and uV where the rows say uA. Its rows are the locked rows and the stacked configuration's own rows held to it (ratiometric.rows.toml, written as the reference's rows are), and its region bench reads the stacked cell's margins through the core's instance (region.py).

The load's far end needs a VDD/2 reference buffer, a unity-gain amplifier that takes the full-scale output current both ways, about 20 uA by estimate (not designed or simulated here). Any offset of that reference appears at the output in full. The least full scale of run ratiometric is 2324 uV, so the offset row's 10 % leaves the buffer and the cell together a 3 sigma of 232 uV. The output is also a voltage rather than the current that the neuron column sums.

## Next block

The scheme to build next is (b) y common mode against temperature, follower re-chosen (run shift_ratio). Its predicted k_ratio is 1.225 on the tables and 1.220 on the schematic (slow_nmos_fast_pmos, 5.0), and every binding row holds in the same run. It needs a y common-mode generator as a block of its own, about 10 uA by estimate.

The generator's output against temperature is the shift table of the run above. Its slope must follow the supply as well, because with one shift for every supply (run shift_common) the figure is 1.827.
