Written by run.py. 390 decks, every device with nf = 2. Margins give the worst device and its (x, y) in mV.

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
| 1.5 | ss | -40 | 111 | m1 (-150, +150) | 839 | m5 (-150, +150) | s1.5_ss_3v_-40c |
| 1.5 | ss | 125 | 286 | m1 (-150, +150) | 648 | m5 (-150, +150) | s1.5_ss_3v_125c |
| 1.5 | sf | -40 | 162 | m1 (-150, +150) | 792 | m5 (-150, +150) | s1.5_sf_3v_-40c |
| 1.5 | fs | -40 | 91 | m1 (-150, +150) | 857 | m5 (-150, +150) | s1.5_fs_3v_-40c |
| 1.75 | ss | -40 | 111 | m2 (+150, +150) | 839 | m5 (-150, +150) | s1.75_ss_3v_-40c |
| 1.75 | ss | 125 | 286 | m1 (-150, +150) | 647 | m5 (-150, +150) | s1.75_ss_3v_125c |
| 1.75 | sf | -40 | 162 | m1 (-150, +150) | 792 | m5 (-150, +150) | s1.75_sf_3v_-40c |
| 1.75 | fs | -40 | 92 | m2 (+150, +150) | 856 | m5 (-150, +150) | s1.75_fs_3v_-40c |
| 2 | ss | -40 | 111 | m2 (+150, +150) | 839 | m6 (+150, +150) | s2_ss_3v_-40c |
| 2 | ss | 125 | 286 | m1 (-150, +150) | 647 | m5 (-150, +150) | s2_ss_3v_125c |
| 2 | sf | -40 | 161 | m1 (-150, +150) | 793 | m5 (-150, +150) | s2_sf_3v_-40c |
| 2 | fs | -40 | 92 | m1 (-150, +150) | 856 | m5 (-150, +150) | s2_fs_3v_-40c |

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

x is held at 100 mV and y carries the AC signal, + on the yp copies and - on the yn copies, with Iout taken into the ideal virtual ground at z. The bandwidth is the lowest frequency at which |Iout / y| leaves +/-3 dB of its value at 1 kHz, from a sweep of 1 kHz to 1 GHz at 50 points a decade. A ">" marks a curve that stays in the band up to the top of the sweep. The dip and peak columns give the gain extremes below the bandwidth, and Km x is the DC figure for comparison with the 1 kHz gain.

| scale | condition | section | VDD (V) | T (C) | 1 kHz gain (uA/V) | Km x (uA/V) | bandwidth (MHz) | leaves band | dip (dB) | peak (dB) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.5 | ss | ss | 3.0 | 125 | 10.36 | 10.59 | 406 | above | -1.23 | +2.89 | s1.5_bw_ss_3v_125c |
| 1.5 | ss | ss | 3.0 | -40 | 27.31 | 28.22 | 949 | above | -1.54 | +2.77 | s1.5_bw_ss_3v_-40c |
| 1.5 | tt | tt | 5.0 | 27 | 15.19 | 15.28 | 967 | above | -0.84 | +2.93 | s1.5_bw_tt_5v_27c |
| 1.5 | slow_passives_high | ss | 3.0 | 125 | 10.36 | 10.59 | 406 | above | -1.23 | +2.89 | s1.5_bw_slow_passives_high_3v_125c |
| 1.75 | ss | ss | 3.0 | 125 | 10.37 | 10.61 | 298 | above | -1.22 | +2.82 | s1.75_bw_ss_3v_125c |
| 1.75 | ss | ss | 3.0 | -40 | 27.34 | 28.25 | 696 | above | -1.53 | +2.97 | s1.75_bw_ss_3v_-40c |
| 1.75 | tt | tt | 5.0 | 27 | 15.22 | 15.32 | 710 | above | -0.84 | +2.86 | s1.75_bw_tt_5v_27c |
| 1.75 | slow_passives_high | ss | 3.0 | 125 | 10.37 | 10.61 | 298 | above | -1.22 | +2.82 | s1.75_bw_slow_passives_high_3v_125c |
| 2 | ss | ss | 3.0 | 125 | 10.38 | 10.62 | 228 | above | -1.21 | +2.78 | s2_bw_ss_3v_125c |
| 2 | ss | ss | 3.0 | -40 | 27.37 | 28.28 | 532 | above | -1.52 | +2.92 | s2_bw_ss_3v_-40c |
| 2 | tt | tt | 5.0 | 27 | 15.25 | 15.34 | 543 | above | -0.83 | +2.81 | s2_bw_tt_5v_27c |
| 2 | slow_passives_high | ss | 3.0 | 125 | 10.38 | 10.62 | 228 | above | -1.21 | +2.78 | s2_bw_slow_passives_high_3v_125c |

The slow_passives_high rows use the ss section, because no section of the continuous library pairs ss devices with high capacitors (parameters_cap_high.spice is loaded only by hh and lh, which use tt devices). That file scales only the kit's capacitor models, which the FET models never reference, so these rows repeat 3.0 V ss 125 C.

Note that these bandwidths come from device capacitance alone, because the cell has no explicit capacitors. The layout wiring (about 2 pF in all over the cell, split among the nodes in a way not yet known) is not in the decks. The bench also leaves AD, AS, PD and PS at the kit's default of zero, so the drain and source junctions add under 1 fF a device.

## Summary

A scale meets the rows if its least triode margin over the four 3.0 V conditions is at least 80 mV (50 mV plus 30 mV guard), its least follower margin is at least 50 mV, the supply is under 300 uA, the worse linearity is under 3 %, mean +/- 3 sigma of the offset stays within +/-10 % at every temperature and the least bandwidth is at least 10 MHz.

| scale | least triode margin (mV) | at | least follower margin (mV) | supply (uA) | Km 5.0 V tt 27 C (uA/V2) | linearity (%) | worst offset (%) | at (C) | least bandwidth (MHz) | at | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.5 | 91 | fs -40 C | 648 | 214.3 | 152.8 | 2.13 | -8.23 | 125 | 406 | ss 3.0 V 125 C | yes |
| 1.75 | 92 | fs -40 C | 647 | 214.3 | 153.2 | 2.14 | -7.06 | 125 | 298 | ss 3.0 V 125 C | yes |
| 2 | 92 | fs -40 C | 647 | 214.3 | 153.4 | 2.14 | -6.18 | 125 | 228 | ss 3.0 V 125 C | yes |
