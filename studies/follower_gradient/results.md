Written by run.py. 5.0 V tt 27 C, upper pair +0.5 mV and lower pair -0.5 mV.

| gradient | method | Iout(0, 0) (nA) | change (% of nominal FS) | own FS (uA) | run |
|---|---|---|---|---|---|
| none | | 0.000 | | 5.970 | nominal |
| follower | gate source | -116.239 | -1.95 | 5.970 | follower_gate_source |
| follower | delvto | -123.322 | -2.07 | 5.970 | follower_delvto |
| triode | gate source | -91.993 | -1.54 | 5.970 | triode_gate_source |
| triode | delvto | -109.270 | -1.83 | 5.970 | triode_delvto |
