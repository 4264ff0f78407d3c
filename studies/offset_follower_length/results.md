Written by run.py. 120 decks: tt with mismatch, 5.0 V, seeds 1 to 40 at each temperature, triode W/L 10/10 and follower W/L 10/9 (runs tt_5v_TEMPc_seedNN).

| T (C) | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |
|---|---|---|---|---|---|---|
| -40 | 40 | -0.304 | 3.286 | -10.16 | +9.55 | 5.206 |
| 27 | 40 | -0.331 | 3.570 | -11.04 | +10.38 | 3.359 |
| 125 | 40 | -0.375 | 4.045 | -12.51 | +11.76 | 1.987 |
