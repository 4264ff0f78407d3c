Written by run.py. Margins give the worst device and its (x, y) in mV.

| triode L (um) | corner | VDD (V) | T (C) | supply (uA) | Km (uA/V2) | full scale (uA) | linearity (%) | triode margin (mV) | follower margin (mV) | run |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | tt | 5.0 | 27 | 192.4 | 265.3 | 5.970 | 0.41 | 704 M1 (-150, +150) | 880 M5 (-150, +150) | l10_tt_5v_27c |
| 10 | ff | 5.0 | -40 | 270.5 | 412.7 | 9.286 | 0.45 | 668 M1 (-150, +150) | 953 M5 (-150, +150) | l10_ff_5v_-40c |
| 10 | ss | 3.0 | -40 | 40.5 | 432.1 | 9.723 | 2.00 | 3 M1 (-150, +150) | 809 M5 (-150, +150) | l10_ss_3v_-40c |
| 10 | tt | 3.3 | 27 | 53.5 | 291.5 | 6.560 | 0.24 | 171 M1 (-150, +150) | 736 M5 (-150, +150) | l10_tt_3.3v_27c |

At 5.0 V tt 27 C the divider load carries 4.31 uA, so the cell alone draws 188.1 uA.
With the triode devices as single 10 um fingers (l10_tt_5v_27c_triode_nf1) the supply is 193.8 uA (189.5 uA without the divider) and Km is 273.0 uA/V2.
