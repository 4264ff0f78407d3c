Written by run.py. From the placement in build/gds. Decks run: nominal, follower_step, x_drawn, y_drawn, x_unmatched.

All decks are at 5.0 V tt 27 C without mismatch, triode units W = 8.75 um L = 17.5 um and follower units W = 8.75 um L = 15.75 um, one instance per placed unit.
The x gradient is 16.95 uV/um about x0 = 113.87 um and the y gradient 52.27 uV/um about y0 = -9.56 um (the centre of the device units). Each gives 1 mV between the outermost follower unit centres in its direction.

| run | placement | threshold shift | follower pair difference (mV) | triode pair difference (mV) | Iout(0, 0) (nA) | change (% of nominal FS) | own FS (uA) |
|---|---|---|---|---|---|---|---|
| nominal | drawn | none | +0.000 | +0.000 | -0.000 | +0.000 | 3.447 |
| follower_step | drawn | +0.5 mV on M5/M7, -0.5 mV on M6/M8 | +1.000 | +0.000 | -125.163 | -3.631 | 3.447 |
| x_drawn | drawn | x gradient | +0.000 | +0.000 | -0.000 | +0.000 | 3.437 |
| y_drawn | drawn | y gradient | +0.000 | +0.000 | -0.000 | -0.000 | 3.447 |
| x_unmatched | unmatched | x gradient | -0.667 | +0.000 | 83.517 | +2.423 | 3.437 |

| follower unit | drawn x (um) | drawn row | unmatched x (um) | unmatched row |
|---|---|---|---|---|
| M5a | 147.31 | upper | 147.31 | upper |
| M5b | 206.32 | lower | 166.99 | lower |
| M6a | 166.99 | upper | 186.66 | upper |
| M6b | 186.66 | lower | 206.32 | lower |
| M7a | 166.99 | lower | 147.31 | lower |
| M7b | 186.66 | upper | 166.99 | upper |
| M8a | 147.31 | lower | 186.66 | lower |
| M8b | 206.32 | upper | 206.32 | upper |

Rerun on dramul/study.py and the kit's continuous model files. Every figure is as in the run before, except that the y_drawn change reads -0.000 where it read +0.000. It stays under 1 fA in both runs, so only the sign of the numerical noise moved.
