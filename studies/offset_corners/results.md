Written by run.py. 5.0 V 27 C, seeds 1 to 40 at each corner (runs tt_seedNN and ff_seedNN).

| corner | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |
|---|---|---|---|---|---|---|
| tt | 40 | -0.307 | 2.841 | -8.83 | +8.22 | 5.970 |
| ff | 40 | -0.311 | 2.867 | -8.91 | +8.29 | 6.053 |

Sigma at ff over sigma at tt is 1.009. Per seed, the ff offset over the tt offset has a median of 1.009 (range 0.965 to 1.042).
