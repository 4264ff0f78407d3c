# Stacked cell against the parallel reference

The stacked cell exists to save supply current. "A Current-Reused Low-Power Four-Quadrant Multiplier with Single-Ended Current Output" (Section II.C) says that the parallel multiplier of Fig. 1(a) draws I1 + I3 through one load and I2 + I4 through the other from VDD, while the stacked cell draws only I1 + I3 from VDD and hands it on to the lower half, so its power is half. We built that reference from the same four branches and the same divider (interface notes, Parallel reference), sized it to the same specification and ran the same benches on it, so that the saving can be read off our own cells rather than taken from the paper. The comparison gates nothing.

## How each cell was sized

Both cells come from the same search on the same device tables, limits and guard bands (see the sizing notes). Only the supply and the small-signal path to the output differ, and both follow from the cell's transistor table.

| | stacked cell | parallel reference |
|---|---|---|
| sizes | design/sizes.toml (`make sizes`) | design/reference_sizes.toml (`make reference-sizes`) |
| triode M1 to M4, W/L (um) | 11.86/10, 2 fingers | 11/17.5, 2 fingers |
| follower M5 to M8, W/L (um) | 18.6/12.5, 2 fingers | 13.88/17.5, 2 fingers |
| divider | 4 + 4 segments of res_xhigh_po 0.69/50 um | the same |
| rows that bind | triode margin (sets the ratio), offset (sets the gate area) | supply current, offset, triode margin (sets the ratio) |
| rows missed by the model with its band | none | bandwidth (12.59 MHz predicted against a band that asks 100 MHz) |

With the stacked cell's sizes the reference draws 538 uA at sf, 5.0 V, -40 C on its schematic, so the supply row caps its W/L at about half. The offset needs the same gate area as before, so the sizer moves the reference to long devices. Its Km, and with it its full scale, is therefore about half the stacked cell's.

## At each cell's own sizes

These figures are from `make reference WORKERS=2` at commit 0d27afe, after `signoff run signoff/stacked_multiplier.toml --only lock,rebuilt,drc,lvs,pex,spec` of the same tree (build/reference/comparison.md of that run, which holds the table at all 63 points). The stacked cell's supply and full scale are on its extracted netlist and, beside them, on its schematic. The reference has no layout and runs on its schematic. The ratio is the stacked cell's supply per uA of full scale over the reference's.

| point | stacked supply (uA) | stacked full scale (uA) | reference supply (uA) | reference full scale (uA) | ratio, extracted | ratio, schematic |
|---|---|---|---|---|---|---|
| typical, 3.3 V, 27 C | 52.7 | 5.271 | 54.1 | 2.795 | 0.516 | 0.516 |
| typical, 5.0 V, 27 C | 190.0 | 4.633 | 200.1 | 2.463 | 0.505 | 0.506 |
| slow_nmos_fast_pmos, 5.0 V, -40 C | 273.7 | 7.206 | 288.0 | 3.846 | 0.507 | 0.508 |

Over all 63 points the ratio lies between 0.502 (fast_nmos_slow_pmos, 5.0 V, 125 C) and 0.531 (slow_nmos_fast_pmos, 3.0 V, -40 C) on the extracted cell, with a median of 0.514, and between 0.503 and 0.532 on the schematic. Both cells draw about the same supply, and the stacked cell gives about twice the full scale for it.

## At equal full scale

To compare at equal full scale we also ran the reference once at the stacked cell's own sizes, outside CI: a copy of the tree of commit 0d27afe under build/equal_scale with the reference's schematic and benches rendered from design/sizes.toml (`make reference-schematics reference-benches REFERENCE_SIZES=design/sizes.toml`), then `signoff sim -j 6 --out build/transfer signoff/parallel_reference.toml transfer --schematic` there. The branches are then identical, and the two full scales agree to 0.1 % at every point. The supply ratio against the stacked cell's schematic is 0.507 at the least (slow_nmos_fast_pmos, 5.0 V, -40 C, 272.8 against 538.1 uA), 0.527 at the median and 0.548 at the most (fast_nmos_slow_pmos, 3.0 V, -40 C).

| | paper (Section II.C) | ours, own sizes | ours, equal full scale |
|---|---|---|---|
| stacked supply per uA of full scale over the reference's | 0.5 | 0.502 to 0.531 | 0.507 to 0.548 |

The ratio stays a little above one half for two reasons. Both cells carry the same divider current (at most 4.7 uA), which the stacked cell does not halve. And the supply row takes the largest current over the input grid: the stacked cell's supply I1 + I3 is half the four-branch sum plus half of Iout, so it peaks at the corners of the input square where Iout is largest, while the reference's four-branch sum holds no x y term. The second reason weighs most where the branch currents are small against the full scale, at 3.0 V and -40 C. At equal sizes the reference misses the supply row (538 uA), which is why its own sizes are smaller.

## The reference against the specification

Every row of the specification, held to the reference on its schematic, in the same `make reference` run. The offset rows ran with 40 samples at the nine supply and temperature points of slow_nmos_fast_pmos, the corner where the stacked cell's offset is worst (+9.28 %).

| row | limit | worst, schematic | where |
|---|---|---|---|
| supply_current | at most 300 uA | 288.0 uA | slow_nmos_fast_pmos, 5.0 V, -40 C |
| triode_margin | at least 50 mV | 64.15 mV | fast_nmos_slow_pmos, 3.0 V, -40 C |
| follower_margin | at least 50 mV | 590.2 mV | slow_nmos_fast_pmos, 3.0 V, 125 C |
| linearity | at most 3 % | 1.70 % | fast_nmos_slow_pmos, 3.3 V, -40 C |
| x_feedthrough | at most 3 % | 4.0e-7 % | fast_passives_low, 5.0 V, 27 C |
| y_feedthrough | at most 3 % | 6.9e-8 % | typical, 5.0 V, 125 C |
| bandwidth | at least 10 MHz | 17.67 MHz | fast_nmos_slow_pmos, 3.0 V, 125 C |
| offset, mean +/- 3 sigma of 40 samples | -10 to +10 % | -7.24 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| x_feedthrough_mismatch (stretch) | -3 to +3 % | +0.78 % | slow_nmos_fast_pmos, 5.0 V, 125 C |
| y_feedthrough_mismatch (stretch) | -3 to +3 % | +0.85 % | slow_nmos_fast_pmos, 5.0 V, 125 C |

The reference meets every binding row on its schematic. The sizer's prediction missed only the bandwidth row's guard band, and the bench keeps 1.77 times the limit. The reference's bandwidth is far lower than the stacked cell's (754 MHz or more on the extracted cell of the balanced channel, design notes), because its long devices carry more gate capacitance and its outputs see the followers' channel current, which rolls off as the follower's source follows its gate.

The full offset of the reference, 40 samples at all seven corners and nine points (2,520 runs), ran once outside CI with `signoff sim -j 6 --out build/reference_offset_full signoff/parallel_reference.toml offset --schematic` at commit 0d27afe. Its worst is -7.24 / +6.75 % at slow_nmos_fast_pmos, 5.0 V, 125 C, the same point and figure as in CI, and both stretch rows stay within +/-0.85 %.
