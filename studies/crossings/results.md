# Crossing corners

Written by run.py. The locked specification holds every row at 3.0, 3.3 and 5.0 V and at -40, 27 and 125 C at each of its seven corners, so the slow and cold points (ss at -40 C, 3.0 and 5.0 V) and the fast and hot point (ff at 125 C, 3.0 V) are locked points already. Their figures are under Slow and cold, fast and hot below. What the locked corners leave out is the passives against the transistors, and studies/crossings/corners.toml adds those six crossings as corners of their own. studies/crossings/crossings.toml includes signoff/stacked_multiplier.toml with them, and crossings_reference.toml includes signoff/parallel_reference.toml with them, so each run below reaches the seven locked and the six crossing corners at the same 9 supply and temperature points in one command.

| corner | devices | passives | locked |
|---|---|---|---|
| typical | tt | nominal | yes |
| slow | ss | nominal | yes |
| fast | ff | nominal | yes |
| slow_nmos_fast_pmos | sf | nominal | yes |
| fast_nmos_slow_pmos | fs | nominal | yes |
| fast_passives_low | ff | res and cap low | yes |
| slow_passives_high | ss | res and cap high | yes |
| fast_passives_high | ff | res and cap high | no, crossing |
| slow_passives_low | ss | res and cap low | no, crossing |
| slow_nmos_fast_pmos_passives_high | sf | res and cap high | no, crossing |
| slow_nmos_fast_pmos_passives_low | sf | res and cap low | no, crossing |
| fast_nmos_slow_pmos_passives_high | fs | res and cap high | no, crossing |
| fast_nmos_slow_pmos_passives_low | fs | res and cap low | no, crossing |

## Runs

Both runs were made from the top of the repository at commit e113a88. No tracked file differed from it. The stacked cell runs without --schematic, so signoff sim extracts its layout first. Each values.csv is read with dramul.spec_values, every row has a value at every point of every corner, and its netlist column is given below. signoff sim exits 1 on the reference's configuration whatever the figures, because the locked rows name the stacked cell and are not measured there. The log of each run is runs/NAME.log.

| run | cell | netlist (values.csv) | command | output | exit | time (s) |
|---|---|---|---|---|---|---|
| stacked | stacked cell | layout | `signoff sim studies/crossings/crossings.toml transfer region --out build/crossings/stacked -j 3` | build/crossings/stacked | 0 | 47.6 |
| reference | parallel reference | schematic | `signoff sim studies/crossings/crossings_reference.toml transfer --out build/crossings/reference -j 3 --schematic` | build/crossings/reference | 1 | 22.1 |

Where points tie, the first in the corner table above is named. Both benches are DC sweeps, where the passives change only the divider's resistance, so a crossing often ties with the locked corner of the same devices.

## Worst figures, stacked cell, extracted (run stacked)

| row | limit | worst at the crossings | where | worst at the locked corners | where | met |
|---|---|---|---|---|---|---|
| supply_current | at most 300 uA | 274.4 uA | slow_nmos_fast_pmos_passives_low, 5.0 V, -40 C | 273.7 uA | slow_nmos_fast_pmos, 5.0 V, -40 C | yes |
| triode_margin | at least 50 mV | 62.91 mV | fast_nmos_slow_pmos_passives_high, 3.0 V, -40 C | 62.91 mV | fast_nmos_slow_pmos, 3.0 V, -40 C | yes |
| follower_margin | at least 50 mV | 591.2 mV | slow_nmos_fast_pmos_passives_high, 3.0 V, 125 C | 591.2 mV | slow_nmos_fast_pmos, 3.0 V, 125 C | yes |
| linearity | at most 3 % | 1.698 % | fast_passives_high, 3.0 V, 27 C | 1.698 % | fast, 3.0 V, 27 C | yes |
| x_feedthrough | at most 3 % | 6.86e-08 % | fast_nmos_slow_pmos_passives_high, 5.0 V, 125 C | 8.33e-08 % | slow_passives_high, 5.0 V, 125 C | yes |
| y_feedthrough | at most 3 % | 5.26e-08 % | slow_nmos_fast_pmos_passives_low, 5.0 V, 125 C | 7.48e-08 % | typical, 5.0 V, 125 C | yes |
| full_scale | none (least shown) | 2.731 uA | slow_passives_low, 5.0 V, 125 C | 2.731 uA | slow, 5.0 V, 125 C | no limit |
| km | none (least shown) | 121.4 uA/V2 | slow_passives_low, 5.0 V, 125 C | 121.4 uA/V2 | slow, 5.0 V, 125 C | no limit |

The stacked cell meets every bounded row at every crossing and locked point.

## Worst figures, parallel reference, schematic (run reference)

| row | limit | worst at the crossings | where | worst at the locked corners | where | met |
|---|---|---|---|---|---|---|
| reference_supply_current | at most 300 uA | 288.7 uA | slow_nmos_fast_pmos_passives_low, 5.0 V, -40 C | 288.0 uA | slow_nmos_fast_pmos, 5.0 V, -40 C | yes |
| reference_linearity | at most 3 % | 1.696 % | fast_nmos_slow_pmos_passives_high, 3.3 V, -40 C | 1.696 % | fast_nmos_slow_pmos, 3.3 V, -40 C | yes |
| reference_x_feedthrough | at most 3 % | 6.86e-08 % | fast_nmos_slow_pmos_passives_high, 5.0 V, 125 C | 4.03e-07 % | fast_passives_low, 5.0 V, 27 C | yes |
| reference_y_feedthrough | at most 3 % | 6.91e-08 % | slow_passives_low, 5.0 V, 125 C | 6.86e-08 % | typical, 5.0 V, 125 C | yes |
| reference_full_scale | none (least shown) | 1.447 uA | slow_passives_low, 5.0 V, 125 C | 1.447 uA | slow, 5.0 V, 125 C | no limit |
| reference_km | none (least shown) | 64.29 uA/V2 | slow_passives_low, 5.0 V, 125 C | 64.29 uA/V2 | slow, 5.0 V, 125 C | no limit |

The parallel reference meets every bounded row at every crossing and locked point.

## Crossings against the locked corners

Each crossing beside the locked corner with the same devices and nominal passives, at the same supply and temperature. The table gives the largest change of each row over the six crossings and nine points.

Run stacked, stacked cell, extracted:

| row | largest change | where |
|---|---|---|
| supply_current | +0.701 uA | slow_nmos_fast_pmos_passives_low, 5.0 V, 125 C against slow_nmos_fast_pmos |
| triode_margin | +0.001 mV | fast_nmos_slow_pmos_passives_high, 5.0 V, 125 C against fast_nmos_slow_pmos |
| follower_margin | +0.001 mV | slow_nmos_fast_pmos_passives_low, 5.0 V, 125 C against slow_nmos_fast_pmos |
| linearity | none | equal at every point |
| x_feedthrough | -2.64e-08 % | slow_passives_low, 5.0 V, 125 C against slow |
| y_feedthrough | -3.46e-08 % | slow_passives_low, 5.0 V, 125 C against slow |
| full_scale | none | equal at every point |
| km | none | equal at every point |

Run reference, parallel reference, schematic:

| row | largest change | where |
|---|---|---|
| reference_supply_current | +0.701 uA | slow_passives_low, 5.0 V, -40 C against slow |
| reference_linearity | -1e-06 % | fast_nmos_slow_pmos_passives_high, 5.0 V, -40 C against fast_nmos_slow_pmos |
| reference_x_feedthrough | -6.86e-08 % | fast_nmos_slow_pmos_passives_low, 5.0 V, 125 C against fast_nmos_slow_pmos |
| reference_y_feedthrough | +6.91e-08 % | slow_passives_low, 5.0 V, 125 C against slow |
| reference_full_scale | none | equal at every point |
| reference_km | none | equal at every point |

## Slow and cold, fast and hot

These points belong to the locked corners with ss and ff devices.

Run stacked, stacked cell, extracted:

| point | supply_current (uA) | triode_margin (mV) | follower_margin (mV) | linearity (%) | x_feedthrough (%) | y_feedthrough (%) | full_scale (uA) |
|---|---|---|---|---|---|---|---|
| slow, 3.0 V, -40 C | 40.36 | 83.52 | 832.1 | 1.317 | 1.19e-08 | 1.19e-08 | 8.422 |
| slow, 5.0 V, -40 C | 251.0 | 824.4 | 1027.6 | 0.557 | 2.48e-08 | 1.24e-08 | 7.172 |
| fast, 3.0 V, 125 C | 34.23 | 285.5 | 610.2 | 1.471 | 2.07e-08 | 2.67e-08 | 3.221 |
| fast_passives_low, 3.0 V, 125 C | 34.65 | 285.5 | 610.2 | 1.471 | 1.46e-08 | 2.84e-08 | 3.221 |
| slow_passives_high, 3.0 V, -40 C | 40.05 | 83.52 | 832.1 | 1.317 | 9.56e-09 | 1.19e-08 | 8.422 |
| slow_passives_high, 5.0 V, -40 C | 250.5 | 824.4 | 1027.6 | 0.557 | 2.01e-08 | 1.24e-08 | 7.172 |

Run reference, parallel reference, schematic:

| point | supply_current (uA) | linearity (%) | x_feedthrough (%) | y_feedthrough (%) | full_scale (uA) |
|---|---|---|---|---|---|
| slow, 3.0 V, -40 C | 40.33 | 1.346 | 0 | 2.24e-08 | 4.455 |
| slow, 5.0 V, -40 C | 264.6 | 0.545 | 0 | 0 | 3.811 |
| fast, 3.0 V, 125 C | 35.18 | 1.467 | 5.84e-08 | 0 | 1.712 |
| fast_passives_low, 3.0 V, 125 C | 35.60 | 1.467 | 0 | 5.84e-08 | 1.712 |
| slow_passives_high, 3.0 V, -40 C | 40.02 | 1.346 | 0 | 0 | 4.455 |
| slow_passives_high, 5.0 V, -40 C | 264.1 | 0.545 | 0 | 0 | 3.811 |
