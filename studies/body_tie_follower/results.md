# Body ties and the follower margin

Written by run.py. Each run is a copy of the tracked tree in runs/NAME, taken with `git ls-files | tar -cf - -T - | tar -xf - -C runs/NAME`, with the run's patch applied and .venv linked to the project's. Every copy was taken at commit 94922ea. No tracked file differed from it.

In each copy `make -o .venv/.installed schematics benches gds` builds the views, `signoff run signoff/stacked_multiplier.toml --only drc,lvs --out build/drawn -j 2` checks the drawing, and `signoff sim signoff/stacked_multiplier.toml region --out build/region -j 2` extracts the layout and runs the region bench at every corner, supply and temperature (63 points a row). The figures come from each copy's build/region/spec/values.csv, and the device from the region.csv of that point's run. Every log is in runs/NAME.log.

| run | patch | change | drc | lvs |
|---|---|---|---|---|
| baseline | none | none, the tracked tree as it is | PASS | PASS |
| m1_tie_on_vss | tests/faults/upper_body_tie_to_ground.patch | M1's p+ ring on vss instead of z | PASS | FAIL (stacked_multiplier: in the layout, port vss also has 1 nfet_g5v0d10v5 body; in the layout, port z lacks 1 nfet_g5v0d10v5 body) |
| m3_tie_on_vss | studies/body_tie_follower/m3_body_tie_to_ground.patch | M3's p+ ring on vss instead of z | PASS | FAIL (stacked_multiplier: in the layout, port vss also has 1 nfet_g5v0d10v5 body; in the layout, port z lacks 1 nfet_g5v0d10v5 body) |
| m5_tie_on_vss | studies/body_tie_follower/m5_body_tie_to_ground.patch | M5's p+ ring on vss instead of n1 | PASS | FAIL (stacked_multiplier: in the layout, port vss also has 1 nfet_g5v0d10v5 body; unmatched nets of the layout: n1@(161.675,-6.24) (2 nfet_g5v0d10v5 source/drain); unmatched nets of the schematic: n1 (1 nfet_g5v0d10v5 body, 2 nfet_g5v0d10v5 source/drain), n3 (1 nfet_g5v0d10v5 body, 2 nfet_g5v0d10v5 source/drain), n2 (1 nfet_g5v0d10v5 body, 2 nfet_g5v0d10v5 source/drain) and 1 more) |

signoff sim extracted and simulated m1_tie_on_vss, m3_tie_on_vss, m5_tie_on_vss although LVS fails there, and it prints nothing about the match, so the drc and lvs columns come from the separate `signoff run --only drc,lvs` in the same copy.

## Follower margin (least Vds - Vdsat of M5 to M8, at least 50 mV)

| run | least (mV) | where | device and input point |
|---|---|---|---|
| baseline | 591.2 | slow_nmos_fast_pmos, 3.0 V, 125 C | M8 (X7, body on n4), x = -150 mV, y = -150 mV |
| m1_tie_on_vss | 482.1 | slow_nmos_fast_pmos, 3.0 V, 125 C | M5 (X51, body on n1), x = -150 mV, y = +150 mV |
| m3_tie_on_vss | 482.1 | slow_nmos_fast_pmos, 3.0 V, 125 C | M7 (X10, body on n3), x = +150 mV, y = -150 mV |
| m5_tie_on_vss | 591.2 | slow_nmos_fast_pmos, 3.0 V, 125 C | M6 (X9, body on n2), x = +150 mV, y = +150 mV |

No attempt brings the follower margin under its 50 mV row. The lowest is 482.1 mV in m1_tie_on_vss, at slow_nmos_fast_pmos, 3.0 V, 125 C.

Each follower's least margin (mV) over every point and input corner:

| run | M5 | M6 | M7 | M8 |
|---|---|---|---|---|
| baseline | 591.2 | 591.2 | 591.2 | 591.2 |
| m1_tie_on_vss | 482.1 | 591.2 | 591.2 | 591.2 |
| m3_tie_on_vss | 591.2 | 591.2 | 482.1 | 591.2 |
| m5_tie_on_vss | 990.2 | 591.2 | 591.2 | 591.2 |

## Triode margin (least (Vgs - Vth) - Vds of M1 to M4, at least 50 mV)

| run | least (mV) | where | device and input point |
|---|---|---|---|
| baseline | 62.9 | fast_nmos_slow_pmos, 3.0 V, -40 C | M4 (X16, body on vss), x = -150 mV, y = -150 mV |
| m1_tie_on_vss | -844.7 | fast_nmos_slow_pmos, 3.0 V, -40 C | M1 (X6, body on vss), x = -150 mV, y = +150 mV |
| m3_tie_on_vss | -844.7 | fast_nmos_slow_pmos, 3.0 V, -40 C | M3 (X52, body on vss), x = +150 mV, y = -150 mV |
| m5_tie_on_vss | 62.9 | fast_nmos_slow_pmos, 3.0 V, -40 C | M4 (X16, body on vss), x = -150 mV, y = -150 mV |

Each triode device's least margin (mV) over every point and input corner:

| run | M1 | M2 | M3 | M4 |
|---|---|---|---|---|
| baseline | 62.9 | 62.9 | 62.9 | 62.9 |
| m1_tie_on_vss | -844.7 | 62.9 | 62.9 | 62.9 |
| m3_tie_on_vss | 62.9 | 62.9 | -844.7 | 62.9 |
| m5_tie_on_vss | 362.5 | 62.9 | 62.9 | 62.9 |

## Commands and times

| run | command | exit | time (s) |
|---|---|---|---|
| baseline | `git ls-files \| tar -cf - -T - \| tar -xf - -C studies/body_tie_follower/runs/baseline` | 0 | 0.0 |
| baseline | `make -o .venv/.installed schematics benches gds` | 0 | 1.6 |
| baseline | `signoff run signoff/stacked_multiplier.toml --only drc,lvs --out build/drawn -j 2` | 0 | 6.2 |
| baseline | `signoff sim signoff/stacked_multiplier.toml region --out build/region -j 2` | 0 | 21.6 |
| m1_tie_on_vss | `git ls-files \| tar -cf - -T - \| tar -xf - -C studies/body_tie_follower/runs/m1_tie_on_vss` | 0 | 0.0 |
| m1_tie_on_vss | `patch -p1 -i ../../../../tests/faults/upper_body_tie_to_ground.patch` | 0 | 0.0 |
| m1_tie_on_vss | `make -o .venv/.installed schematics benches gds` | 0 | 1.6 |
| m1_tie_on_vss | `signoff run signoff/stacked_multiplier.toml --only drc,lvs --out build/drawn -j 2` | 1 | 6.8 |
| m1_tie_on_vss | `signoff sim signoff/stacked_multiplier.toml region --out build/region -j 2` | 1 | 19.4 |
| m3_tie_on_vss | `git ls-files \| tar -cf - -T - \| tar -xf - -C studies/body_tie_follower/runs/m3_tie_on_vss` | 0 | 0.0 |
| m3_tie_on_vss | `patch -p1 -i ../../m3_body_tie_to_ground.patch` | 0 | 0.0 |
| m3_tie_on_vss | `make -o .venv/.installed schematics benches gds` | 0 | 1.4 |
| m3_tie_on_vss | `signoff run signoff/stacked_multiplier.toml --only drc,lvs --out build/drawn -j 2` | 1 | 5.0 |
| m3_tie_on_vss | `signoff sim signoff/stacked_multiplier.toml region --out build/region -j 2` | 1 | 18.1 |
| m5_tie_on_vss | `git ls-files \| tar -cf - -T - \| tar -xf - -C studies/body_tie_follower/runs/m5_tie_on_vss` | 0 | 0.0 |
| m5_tie_on_vss | `patch -p1 -i ../../m5_body_tie_to_ground.patch` | 0 | 0.0 |
| m5_tie_on_vss | `make -o .venv/.installed schematics benches gds` | 0 | 1.4 |
| m5_tie_on_vss | `signoff run signoff/stacked_multiplier.toml --only drc,lvs --out build/drawn -j 2` | 1 | 7.1 |
| m5_tie_on_vss | `signoff sim signoff/stacked_multiplier.toml region --out build/region -j 2` | 0 | 17.8 |
