Written by run.py. From the placement in build/gds. Decks run: nominal, follower_step, x_drawn, y_drawn, x_unmatched.

All decks are at 5.0 V tt 27 C without mismatch, triode units W = 5.93 um L = 10 um and follower units W = 9.3 um L = 12.5 um, one instance per placed unit.
The x gradient is 20.30 uV/um about x0 = 82.18 um and the y gradient 50.81 uV/um about y0 = -9.84 um (the centre of the device units). Each gives 1 mV between the outermost follower unit centres in its direction.

| run | placement | threshold shift | follower pair difference (mV) | triode pair difference (mV) | Iout(0, 0) (nA) | change (% of nominal FS) | own FS (uA) |
|---|---|---|---|---|---|---|---|
| nominal | drawn | none | +0.000 | +0.000 | -0.000 | +0.000 | 4.634 |
| follower_step | drawn | +0.5 mV on M5/M7, -0.5 mV on M6/M8 | +1.000 | +0.000 | -149.515 | -3.227 | 4.634 |
| x_drawn | drawn | x gradient | +0.000 | +0.000 | -0.000 | +0.000 | 4.623 |
| y_drawn | drawn | y gradient | +0.000 | +0.000 | -0.000 | +0.000 | 4.634 |
| x_unmatched | unmatched | x gradient | -0.667 | +0.000 | 99.777 | +2.153 | 4.623 |

| follower unit | drawn x (um) | drawn row | unmatched x (um) | unmatched row |
|---|---|---|---|---|
| M5a | 101.19 | upper | 101.19 | upper |
| M5b | 150.45 | lower | 117.61 | lower |
| M6a | 117.61 | upper | 134.03 | upper |
| M6b | 134.03 | lower | 150.45 | lower |
| M7a | 117.61 | lower | 101.19 | lower |
| M7b | 134.03 | upper | 117.61 | upper |
| M8a | 101.19 | lower | 134.03 | lower |
| M8b | 150.45 | upper | 150.45 | upper |

Rerun on dramul/study.py and the kit's continuous model files. Every figure is as in the run before, except that the y_drawn change reads -0.000 where it read +0.000. It stays under 1 fA in both runs, so only the sign of the numerical noise moved.
