Written by run.py. 36 decks, every device W = 10 um with nf = 2. Margins give the worst device and its (x, y) in mV.

## Region margins at 3.0 V

| triode L (um) | follower L (um) | W/L ratio | corner | T (C) | triode margin (mV) | at | follower margin (mV) | at | run |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 5 | 2.00 | ss | -40 | 3 | M1 (-150, +150) | 809 | M5 (-150, +150) | t10_f5_ss_3v_-40c |
| 10 | 5 | 2.00 | ss | 125 | 143 | M1 (-150, +150) | 608 | M5 (-150, +150) | t10_f5_ss_3v_125c |
| 10 | 5 | 2.00 | sf | -40 | 41 | M1 (-150, +150) | 753 | M5 (-150, +150) | t10_f5_sf_3v_-40c |
| 10 | 5 | 2.00 | fs | -40 | -12 | M1 (-150, +150) | 831 | M5 (-150, +150) | t10_f5_fs_3v_-40c |
| 10 | 6 | 1.67 | ss | -40 | 32 | M1 (-150, +150) | 816 | M5 (-150, +150) | t10_f6_ss_3v_-40c |
| 10 | 6 | 1.67 | ss | 125 | 184 | M1 (-150, +150) | 617 | M5 (-150, +150) | t10_f6_ss_3v_125c |
| 10 | 6 | 1.67 | sf | -40 | 75 | M1 (-150, +150) | 762 | M5 (-150, +150) | t10_f6_sf_3v_-40c |
| 10 | 6 | 1.67 | fs | -40 | 16 | M1 (-150, +150) | 837 | M5 (-150, +150) | t10_f6_fs_3v_-40c |
| 10 | 7 | 1.43 | ss | -40 | 59 | M1 (-150, +150) | 822 | M5 (-150, +150) | t10_f7_ss_3v_-40c |
| 10 | 7 | 1.43 | ss | 125 | 219 | M1 (-150, +150) | 625 | M5 (-150, +150) | t10_f7_ss_3v_125c |
| 10 | 7 | 1.43 | sf | -40 | 106 | M1 (-150, +150) | 770 | M5 (-150, +150) | t10_f7_sf_3v_-40c |
| 10 | 7 | 1.43 | fs | -40 | 41 | M1 (-150, +150) | 842 | M5 (-150, +150) | t10_f7_fs_3v_-40c |
| 10 | 7.5 | 1.33 | ss | -40 | 71 | M1 (-150, +150) | 825 | M5 (-150, +150) | t10_f7.5_ss_3v_-40c |
| 10 | 7.5 | 1.33 | ss | 125 | 235 | M1 (-150, +150) | 629 | M5 (-150, +150) | t10_f7.5_ss_3v_125c |
| 10 | 7.5 | 1.33 | sf | -40 | 120 | M1 (-150, +150) | 774 | M5 (-150, +150) | t10_f7.5_sf_3v_-40c |
| 10 | 7.5 | 1.33 | fs | -40 | 52 | M1 (-150, +150) | 845 | M5 (-150, +150) | t10_f7.5_fs_3v_-40c |
| 10 | 8 | 1.25 | ss | -40 | 82 | M2 (+150, +150) | 828 | M5 (-150, +150) | t10_f8_ss_3v_-40c |
| 10 | 8 | 1.25 | ss | 125 | 250 | M1 (-150, +150) | 632 | M5 (-150, +150) | t10_f8_ss_3v_125c |
| 10 | 8 | 1.25 | sf | -40 | 132 | M1 (-150, +150) | 777 | M5 (-150, +150) | t10_f8_sf_3v_-40c |
| 10 | 8 | 1.25 | fs | -40 | 63 | M1 (-150, +150) | 847 | M5 (-150, +150) | t10_f8_fs_3v_-40c |
| 10 | 9 | 1.11 | ss | -40 | 104 | M1 (-150, +150) | 833 | M5 (-150, +150) | t10_f9_ss_3v_-40c |
| 10 | 9 | 1.11 | ss | 125 | 277 | M1 (-150, +150) | 639 | M5 (-150, +150) | t10_f9_ss_3v_125c |
| 10 | 9 | 1.11 | sf | -40 | 156 | M1 (-150, +150) | 784 | M5 (-150, +150) | t10_f9_sf_3v_-40c |
| 10 | 9 | 1.11 | fs | -40 | 84 | M1 (-150, +150) | 852 | M5 (-150, +150) | t10_f9_fs_3v_-40c |

## Supply and transfer

The supply is at 5.0 V ff -40 C and includes the divider.

| triode L (um) | follower L (um) | W/L ratio | supply (uA) | Km (uA/V2) 5.0 V tt 27 C | FS (uA) 5.0 V tt 27 C | linearity (%) 5.0 V tt 27 C | Km (uA/V2) 3.0 V ss -40 C | FS (uA) 3.0 V ss -40 C | linearity (%) 3.0 V ss -40 C |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 5 | 2.00 | 270.5 | 265.3 | 5.970 | 0.41 | 432.1 | 9.723 | 2.00 |
| 10 | 6 | 1.67 | 253.7 | 226.9 | 5.105 | 0.46 | 388.6 | 8.743 | 0.67 |
| 10 | 7 | 1.43 | 238.7 | 195.6 | 4.402 | 0.47 | 347.4 | 7.817 | 0.60 |
| 10 | 7.5 | 1.33 | 231.8 | 182.2 | 4.101 | 0.47 | 328.3 | 7.387 | 0.97 |
| 10 | 8 | 1.25 | 225.2 | 170.1 | 3.828 | 0.48 | 310.2 | 6.980 | 1.40 |
| 10 | 9 | 1.11 | 213.1 | 149.3 | 3.359 | 0.47 | 277.3 | 6.238 | 2.11 |

## Summary

A size meets the rows if its least triode margin over the four 3.0 V conditions is at least 80 mV (50 mV plus 30 mV guard), its least follower margin is at least 50 mV and the supply is under 300 uA. The linearity column is the worse of the two transfer conditions.

| triode L (um) | follower L (um) | W/L ratio | least triode margin (mV) | at | least follower margin (mV) | supply (uA) | linearity (%) | meets |
|---|---|---|---|---|---|---|---|---|
| 10 | 5 | 2.00 | -12 | fs -40 C | 608 | 270.5 | 2.00 | no |
| 10 | 6 | 1.67 | 16 | fs -40 C | 617 | 253.7 | 0.67 | no |
| 10 | 7 | 1.43 | 41 | fs -40 C | 625 | 238.7 | 0.60 | no |
| 10 | 7.5 | 1.33 | 52 | fs -40 C | 629 | 231.8 | 0.97 | no |
| 10 | 8 | 1.25 | 63 | fs -40 C | 632 | 225.2 | 1.40 | no |
| 10 | 9 | 1.11 | 84 | fs -40 C | 639 | 213.1 | 2.11 | yes |

The shortest follower that meets the rows is triode L = 10 um with follower L = 9 um (W/L ratio 1.11), with a least triode margin of 84 mV, a least follower margin of 639 mV and 213.1 uA at 5.0 V ff -40 C. Its worst linearity is 2.11 %, which is under the 3 % limit.

Rerun on dramul/study.py and the kit's continuous model files, with every figure as in the run before, which loaded the library's sections. A tie between mirror devices to within 1 uV is now given at the first device by name, so the unchanged least triode margin at follower L = 8 um, fs -40 C is placed at M1 (-150, +150) where the run before gave M2 (+150, +150).
