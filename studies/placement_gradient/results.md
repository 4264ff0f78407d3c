Written by run.py. From the placements in build/gds. Decks run: nominal, follower_step, x_drawn, y_drawn, x_unmatched, block_nominal, block_x, block_y.

All decks are at 5.0 V tt 27 C without mismatch, triode units W = 5.93 um L = 10 um and follower units W = 9.3 um L = 12.5 um, one instance per placed unit.
The x gradient is 20.30 uV/um about x0 = 82.18 um and the y gradient 50.81 uV/um about y0 = -9.84 um (the centre of the device units). Each gives 1 mV between the outermost follower unit centres in its direction.

| run | placement | threshold shift | follower pair difference (mV) | triode pair difference (mV) | Iout(0, 0) (nA) | change (% of nominal FS) | own FS (uA) |
|---|---|---|---|---|---|---|---|
| nominal | drawn | none | +0.000 | +0.000 | -0.000 | +0.000 | 4.634 |
| follower_step | drawn | +0.5 mV on M5/M7, -0.5 mV on M6/M8 | +1.000 | +0.000 | -149.515 | -3.227 | 4.634 |
| x_drawn | drawn | x gradient | +0.000 | +0.000 | 0.017 | +0.000 | 4.623 |
| y_drawn | drawn | y gradient | +0.000 | +0.000 | -0.000 | +0.000 | 4.634 |
| x_unmatched | unmatched | x gradient | -0.667 | +0.000 | 99.778 | +2.153 | 4.623 |

| follower unit | drawn x (um) | drawn row | unmatched x (um) | unmatched row |
|---|---|---|---|---|
| M5a | 101.19 | upper | 101.19 | upper |
| M5b | 150.45 | lower | 117.61 | lower |
| M6a | 117.61 | upper | 134.03 | upper |
| M6b | 134.03 | lower | 150.45 | lower |
| M7a | 101.19 | lower | 101.19 | lower |
| M7b | 150.45 | upper | 117.61 | upper |
| M8a | 117.61 | lower | 134.03 | lower |
| M8b | 134.03 | upper | 150.45 | upper |

## Differential block

The block differential_multiplier at its own sizes (design/differential_sizes.toml) and placement, under the same 20.30 uV/um in x about x0 = 0.00 um and 50.81 uV/um in y about y0 = -8.19 um. Its outermost follower units then see 8.72 mV in x and 0.83 mV in y. Id = I(zp) - I(zn), and its full scale is Kd (150 mV)^2.

| run | threshold shift | I(zp)(0, 0) (pA) | I(zn)(0, 0) (pA) | Id(0, 0) (pA) | change (% of nominal FS) | Kzp (uA/V2) | Kzn (uA/V2) | own FS (uA) |
|---|---|---|---|---|---|---|---|---|
| block_nominal | none | -0.001 | -0.000 | -0.000 | +0.0e+00 | 110.52 | -110.52 | 4.973 |
| block_x | x gradient | 12.109 | 12.264 | -0.156 | -3.1e-06 | 110.17 | -110.86 | 4.973 |
| block_y | y gradient | -0.001 | -0.001 | -0.000 | +4.5e-09 | 110.52 | -110.52 | 4.973 |

Rerun at commit 21f2c2b, after the rows became M1 M2 M4 M3 over M3 M4 M2 M1 and M5 M6 M8 M7 over M7 M8 M6 M5 for the balanced channel. Every device keeps its centroid, so both pair differences stay at zero. The x gradient now leaves 0.017 nA at Iout(0, 0), under 0.001 % of full scale, where the earlier rows left under 1 fA. The units of the upper followers M5 and M7 now both sit 24.6 um either side of the centre and those of the lower followers M6 and M8 8.2 um, where each half used to hold one far and one near device, so the second-order change of each unit pair no longer cancels between the halves.

The differential block was added and the whole study rerun at commit 0521ece with `make -C studies/placement_gradient`, which also needs the block's placement from `make differential-gds`. The stacked cell's figures came out as before. The block takes the stacked cell's gradients in uV/um, so its longer arrays see 8.72 mV across the outermost follower units in x. Under the x gradient each stack's output moves by about 12 pA at (0, 0), close to the stacked cell's 16.5 pA, but the two stacks are mirrored about x = 0 and both outputs move the same way, so Id keeps 0.16 pA, about 1 % of either and 3e-6 % of full scale. The y gradient leaves both outputs and Id at the femtoampere level, as it leaves the stacked cell, because every reversed unit has the same y as its forward twin. The x gradient does pull the two stacks' gains 0.6 % apart (110.17 and 110.86 uA/V2), because each stack sees the gradient's mean over its own units as a common threshold shift of opposite sign, while Kd and the full scale stay as they are.
