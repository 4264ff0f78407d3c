# Bandwidth and offset cross-check

Written by run.py from the extracted netlist that signoff sim leaves in build/signoff/stacked_multiplier.sim.bandwidth/netlists/stacked_multiplier.spice.

## Bandwidth

At fast_nmos_slow_pmos (fs devices, nominal passives), 3.0 V, 125 C, the bandwidth bench on the extracted cell gives 754.33 MHz, where Iout / y rises through +3 dB (run ac). signoff sim printed 754.33 MHz at the same point.

At 1 GHz the AC gain is +4.8 dB, so the response rises instead of rolling off, which is what capacitive feed-forward from the y copies does.

The transient runs drive y with a 10 mV sine at x = 100 mV, 8 periods at 400 steps a period, and fit the amplitude of Iout over the last 4. The gain is referred to the 1 MHz run.

| frequency (MHz) | gain (uA/V) | change (dB) | run |
|---|---|---|---|
| 1 | 14.0532 | +0.000 | tran_1MHz |
| 377.2 | 14.0576 | +0.003 | tran_377.2MHz |
| 448.5 | 14.9899 | +0.560 | tran_448.5MHz |
| 533.4 | 16.2191 | +1.245 | tran_533.4MHz |
| 634.3 | 17.8146 | +2.060 | tran_634.3MHz |
| 754.3 | 19.8542 | +3.002 | tran_754.3MHz |
| 897.1 | 22.4248 | +4.059 | tran_897.1MHz |
| 1067 | 25.6239 | +5.217 | tran_1067MHz |
| 1269 | 29.5637 | +6.460 | tran_1269MHz |
| 1509 | 34.3730 | +7.769 | tran_1509MHz |

The transient gain leaves the band at 754.12 MHz (+3 dB edge), 1.000 times the AC figure. The comparison passes between 0.8 and 1.25 times.

## Offset

At typical (tt devices, nominal passives), 5.0 V, 27 C the offset bench ran 40 mismatch samples on the extracted cell (runs offset_seed01 to offset_seed40, seeds as signoff sets them). They give a mean of +0.640 % and a sigma of 1.903 % of full scale.

For the estimate, every instance's threshold was stepped by +/-1 mV through its delvto on the nominal cell (run threshold_steps, nominal offset -2.4e-09 %). The kit draws delvto with a sigma of 8.2 mV / sqrt(W L), W and L in um, independently for every instance.

| instance | role | W x L (um) | sigma Vth (mV) | offset per mV (% FS) | share (% FS) |
|---|---|---|---|---|---|
| X29 | M1 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X6 | M1 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X15 | M2 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X30 | M2 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X52 | M3 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X57 | M3 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X16 | M4 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X19 | M4 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X32 | M5 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X51 | M5 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X33 | M6 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |
| X9 | M6 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |
| X0 | M7 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X10 | M7 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X11 | M8 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |
| X7 | M8 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |

The root sum of squares of the shares is 2.165 %, 1.138 times the sampled sigma. The comparison passes between 0.667 and 1.5 times.
