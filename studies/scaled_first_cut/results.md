Written by run.py. 393 decks, every device with nf = 2. Margins give the worst device and its (x, y) in mV.

## Sizes

The mismatch sigma is the kit's 8.2 mV/sqrt(L W) on each device's delvto.

| scale | triode W/L (um) | follower W/L (um) | W/L ratio | triode sigma (mV) | follower sigma (mV) |
|---|---|---|---|---|---|
| 1.5 | 15/15 | 15/13.5 | 1.11 | 0.547 | 0.576 |
| 1.75 | 17.5/17.5 | 17.5/15.75 | 1.11 | 0.469 | 0.494 |
| 2 | 20/20 | 20/18 | 1.11 | 0.410 | 0.432 |

## Region margins at 3.0 V

| scale | corner | T (C) | triode margin (mV) | at | follower margin (mV) | at | run |
|---|---|---|---|---|---|---|---|
| 1.5 | ss | -40 | 111 | M1 (-150, +150) | 839 | M5 (-150, +150) | s1.5_ss_3v_-40c |
| 1.5 | ss | 125 | 286 | M1 (-150, +150) | 648 | M5 (-150, +150) | s1.5_ss_3v_125c |
| 1.5 | sf | -40 | 162 | M1 (-150, +150) | 792 | M5 (-150, +150) | s1.5_sf_3v_-40c |
| 1.5 | fs | -40 | 91 | M1 (-150, +150) | 857 | M5 (-150, +150) | s1.5_fs_3v_-40c |
| 1.75 | ss | -40 | 111 | M1 (-150, +150) | 839 | M5 (-150, +150) | s1.75_ss_3v_-40c |
| 1.75 | ss | 125 | 286 | M1 (-150, +150) | 647 | M5 (-150, +150) | s1.75_ss_3v_125c |
| 1.75 | sf | -40 | 162 | M1 (-150, +150) | 792 | M5 (-150, +150) | s1.75_sf_3v_-40c |
| 1.75 | fs | -40 | 92 | M1 (-150, +150) | 856 | M5 (-150, +150) | s1.75_fs_3v_-40c |
| 2 | ss | -40 | 111 | M1 (-150, +150) | 839 | M5 (-150, +150) | s2_ss_3v_-40c |
| 2 | ss | 125 | 286 | M1 (-150, +150) | 647 | M5 (-150, +150) | s2_ss_3v_125c |
| 2 | sf | -40 | 161 | M1 (-150, +150) | 793 | M5 (-150, +150) | s2_sf_3v_-40c |
| 2 | fs | -40 | 92 | M1 (-150, +150) | 856 | M5 (-150, +150) | s2_fs_3v_-40c |

## Supply and transfer

The supply is at 5.0 V ff -40 C and includes the divider.

| scale | supply (uA) | Km (uA/V2) 5.0 V tt 27 C | FS (uA) 5.0 V tt 27 C | linearity (%) 5.0 V tt 27 C | Km (uA/V2) 3.0 V ss -40 C | FS (uA) 3.0 V ss -40 C | linearity (%) 3.0 V ss -40 C |
|---|---|---|---|---|---|---|---|
| 1.5 | 214.3 | 152.8 | 3.439 | 0.49 | 282.2 | 6.349 | 2.13 |
| 1.75 | 214.3 | 153.2 | 3.447 | 0.49 | 282.5 | 6.357 | 2.14 |
| 2 | 214.3 | 153.4 | 3.453 | 0.49 | 282.8 | 6.364 | 2.14 |

## Offset under mismatch

tt with mismatch at 5.0 V, seeds 1 to 40 at each temperature (runs sSCALE_tt_5v_TEMPc_seedNN). Each offset is Iout(0, 0) in percent of the sample's own full scale.

| scale | T (C) | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |
|---|---|---|---|---|---|---|---|
| 1.5 | -40 | 40 | -0.199 | 2.157 | -6.67 | +6.27 | 5.361 |
| 1.5 | 27 | 40 | -0.217 | 2.347 | -7.26 | +6.82 | 3.438 |
| 1.5 | 125 | 40 | -0.246 | 2.662 | -8.23 | +7.74 | 2.029 |
| 1.75 | -40 | 40 | -0.171 | 1.848 | -5.71 | +5.37 | 5.379 |
| 1.75 | 27 | 40 | -0.186 | 2.011 | -6.22 | +5.85 | 3.446 |
| 1.75 | 125 | 40 | -0.211 | 2.282 | -7.06 | +6.64 | 2.034 |
| 2 | -40 | 40 | -0.149 | 1.616 | -5.00 | +4.70 | 5.393 |
| 2 | 27 | 40 | -0.163 | 1.759 | -5.44 | +5.12 | 3.452 |
| 2 | 125 | 40 | -0.185 | 1.997 | -6.18 | +5.81 | 2.037 |

## Bandwidth

x is held at 100 mV and y carries the AC signal, + on the yp copies and - on the yn copies, with Iout taken into the ideal virtual ground at z. The bandwidth is the lowest frequency at which |Iout / y| leaves +/-3 dB of its value at 1 kHz, from a sweep of 1 kHz to 1 GHz at 50 points a decade. A ">" marks a curve that stays in the band up to the top of the sweep. The dip and peak columns give the gain extremes below the bandwidth, and Km x is the DC figure for comparison with the 1 kHz gain, from the DC grid at the same condition.

| scale | condition | models | VDD (V) | T (C) | 1 kHz gain (uA/V) | Km x (uA/V) | bandwidth (MHz) | leaves band | dip (dB) | peak (dB) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.5 | ss | ss | 3.0 | 125 | 10.36 | 10.59 | 406 | above | -1.23 | +2.89 | s1.5_bw_ss_3v_125c |
| 1.5 | ss | ss | 3.0 | -40 | 27.31 | 28.22 | 949 | above | -1.54 | +2.77 | s1.5_bw_ss_3v_-40c |
| 1.5 | tt | tt | 5.0 | 27 | 15.19 | 15.28 | 967 | above | -0.84 | +2.93 | s1.5_bw_tt_5v_27c |
| 1.5 | slow_passives_high | ss, res high, cap high | 3.0 | 125 | 10.36 | 10.59 | 406 | above | -1.23 | +2.89 | s1.5_bw_slow_passives_high_3v_125c |
| 1.75 | ss | ss | 3.0 | 125 | 10.37 | 10.61 | 298 | above | -1.22 | +2.82 | s1.75_bw_ss_3v_125c |
| 1.75 | ss | ss | 3.0 | -40 | 27.34 | 28.25 | 696 | above | -1.53 | +2.97 | s1.75_bw_ss_3v_-40c |
| 1.75 | tt | tt | 5.0 | 27 | 15.22 | 15.32 | 710 | above | -0.84 | +2.86 | s1.75_bw_tt_5v_27c |
| 1.75 | slow_passives_high | ss, res high, cap high | 3.0 | 125 | 10.37 | 10.61 | 298 | above | -1.22 | +2.82 | s1.75_bw_slow_passives_high_3v_125c |
| 2 | ss | ss | 3.0 | 125 | 10.38 | 10.62 | 228 | above | -1.21 | +2.78 | s2_bw_ss_3v_125c |
| 2 | ss | ss | 3.0 | -40 | 27.37 | 28.28 | 532 | above | -1.52 | +2.92 | s2_bw_ss_3v_-40c |
| 2 | tt | tt | 5.0 | 27 | 15.25 | 15.34 | 543 | above | -0.83 | +2.81 | s2_bw_tt_5v_27c |
| 2 | slow_passives_high | ss, res high, cap high | 3.0 | 125 | 10.38 | 10.62 | 228 | above | -1.21 | +2.78 | s2_bw_slow_passives_high_3v_125c |

These bandwidths come from device capacitance alone, because the cell has no capacitors of its own. The layout wiring is not in the decks, and AD, AS, PD and PS stay at the kit's default of zero.

## Summary

A scale meets the rows if its least triode margin over the four 3.0 V conditions is at least 80 mV (50 mV plus 30 mV guard), its least follower margin is at least 50 mV, the supply is under 300 uA, the worse linearity is under 3 %, mean +/- 3 sigma of the offset stays within -10 to +10 % at every temperature and the least bandwidth is at least 10 MHz.

| scale | least triode margin (mV) | at | least follower margin (mV) | supply (uA) | Km 5.0 V tt 27 C (uA/V2) | linearity (%) | worst offset (%) | at (C) | least bandwidth (MHz) | at | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.5 | 91 | fs -40 C | 648 | 214.3 | 152.8 | 2.13 | -8.23 | 125 | 406 | ss 3.0 V 125 C | yes |
| 1.75 | 92 | fs -40 C | 647 | 214.3 | 153.2 | 2.14 | -7.06 | 125 | 298 | ss 3.0 V 125 C | yes |
| 2 | 92 | fs -40 C | 647 | 214.3 | 153.4 | 2.14 | -6.18 | 125 | 228 | ss 3.0 V 125 C | yes |

Rerun on dramul/study.py and the kit's continuous model files, with every figure as in the run before, which loaded the library's sections. The slow_passives_high rows now load ss devices with the high resistor and capacitor parameters of that corner, where the run before had to use the plain ss section. They still repeat 3.0 V ss 125 C, because the decks hold no kit resistor or capacitor and the FET models never read those parameters. The AC runs now hold the AC sweep alone and Km x comes from the DC grid at the same condition, which adds one grid a scale for slow_passives_high (393 decks against 390). A tie between mirror devices to within 1 uV is now given at the first device by name, so the unchanged least margins at s = 1.75 (ss and fs -40 C) and s = 2 (ss -40 C) are placed at M1 or M5 (-150, +150) where the run before gave M2 or M6 (+150, +150).
