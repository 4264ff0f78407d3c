# Bandwidth and offset cross-check

Written by run.py from the extracted netlist that signoff sim leaves in build/signoff/stacked_multiplier.sim.bandwidth/netlists/stacked_multiplier.spice.

## Bandwidth

At slow_nmos_fast_pmos (sf devices, nominal passives), 5.0 V, 125 C, the bandwidth bench on the extracted cell gives 86.96 MHz, where Iout / y rises through +3 dB (run ac). signoff sim printed 86.96 MHz at the same point.

At 1 GHz the AC gain is +21.3 dB, so the response rises instead of rolling off, which is what capacitive feed-forward from the y copies does.

The transient runs drive y with a 10 mV sine at x = 100 mV, 8 periods at 400 steps a period, and fit the amplitude of Iout over the last 4. The gain is referred to the 1 MHz run.

| frequency (MHz) | gain (uA/V) | change (dB) | run |
|---|---|---|---|
| 1 | 8.9974 | +0.000 | tran_1MHz |
| 43.48 | 9.9544 | +0.878 | tran_43.48MHz |
| 51.7 | 10.3838 | +1.245 | tran_51.7MHz |
| 61.49 | 10.9584 | +1.713 | tran_61.49MHz |
| 73.12 | 11.7178 | +2.295 | tran_73.12MHz |
| 86.96 | 12.7094 | +3.000 | tran_86.96MHz |
| 103.4 | 13.9878 | +3.833 | tran_103.4MHz |
| 123 | 15.6147 | +4.788 | tran_123MHz |
| 146.2 | 17.6590 | +5.857 | tran_146.2MHz |
| 173.9 | 20.1982 | +7.024 | tran_173.9MHz |

The transient gain leaves the band at 86.95 MHz (+3 dB edge), 1.000 times the AC figure. The comparison passes between 0.8 and 1.25 times.

## Offset

At typical (tt devices, nominal passives), 5.0 V, 27 C the offset bench ran 40 mismatch samples on the extracted cell (runs offset_seed01 to offset_seed40, seeds as signoff sets them). They give a mean of -0.349 % and a sigma of 2.184 % of full scale.

For the estimate, every instance's threshold was stepped by +/-1 mV through its delvto on the nominal cell (run threshold_steps, nominal offset +1.9e-08 %). The kit draws delvto with a sigma of 8.2 mV / sqrt(W L), W and L in um, independently for every instance.

| instance | role | W x L (um) | sigma Vth (mV) | offset per mV (% FS) | share (% FS) |
|---|---|---|---|---|---|
| X39 | M1 | 8.75 x 17.5 | 0.663 | -0.428 | -0.283 |
| X46 | M1 | 8.75 x 17.5 | 0.663 | -0.428 | -0.283 |
| X6 | M2 | 8.75 x 17.5 | 0.663 | +0.428 | +0.283 |
| X9 | M2 | 8.75 x 17.5 | 0.663 | +0.428 | +0.283 |
| X22 | M3 | 8.75 x 17.5 | 0.663 | -0.428 | -0.283 |
| X4 | M3 | 8.75 x 17.5 | 0.663 | -0.428 | -0.283 |
| X28 | M4 | 8.75 x 17.5 | 0.663 | +0.428 | +0.283 |
| X42 | M4 | 8.75 x 17.5 | 0.663 | +0.428 | +0.283 |
| X19 | M5 | 8.75 x 15.75 | 0.699 | -0.905 | -0.632 |
| X48 | M5 | 8.75 x 15.75 | 0.699 | -0.905 | -0.632 |
| X35 | M6 | 8.75 x 15.75 | 0.699 | +0.905 | +0.632 |
| X40 | M6 | 8.75 x 15.75 | 0.699 | +0.905 | +0.632 |
| X25 | M7 | 8.75 x 15.75 | 0.699 | -0.905 | -0.632 |
| X37 | M7 | 8.75 x 15.75 | 0.699 | -0.905 | -0.632 |
| X0 | M8 | 8.75 x 15.75 | 0.699 | +0.905 | +0.632 |
| X53 | M8 | 8.75 x 15.75 | 0.699 | +0.905 | +0.632 |

The root sum of squares of the shares is 1.959 %, 0.897 times the sampled sigma. The comparison passes between 0.667 and 1.5 times.
