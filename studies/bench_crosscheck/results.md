# Bandwidth and offset cross-check

Written by run.py from the extracted netlist that signoff sim leaves in build/signoff/stacked_multiplier.sim.bandwidth/netlists/stacked_multiplier.spice.

## Bandwidth

At slow_nmos_fast_pmos (sf devices, nominal passives), 5.0 V, 125 C, the bandwidth bench on the extracted cell gives 125.27 MHz, where Iout / y rises through +3 dB (run ac). signoff sim printed 125.27 MHz at the same point.

At 1 GHz the AC gain is +17.6 dB, so the response rises instead of rolling off, which is what capacitive feed-forward from the y copies does.

The transient runs drive y with a 10 mV sine at x = 100 mV, 8 periods at 400 steps a period, and fit the amplitude of Iout over the last 4. The gain is referred to the 1 MHz run.

| frequency (MHz) | gain (uA/V) | change (dB) | run |
|---|---|---|---|
| 1 | 12.1252 | +0.000 | tran_1MHz |
| 62.63 | 13.8654 | +1.165 | tran_62.63MHz |
| 74.48 | 14.3889 | +1.487 | tran_74.48MHz |
| 88.58 | 15.0710 | +1.889 | tran_88.58MHz |
| 105.3 | 15.9627 | +2.388 | tran_105.3MHz |
| 125.3 | 17.1260 | +2.999 | tran_125.3MHz |
| 149 | 18.6337 | +3.732 | tran_149MHz |
| 177.2 | 20.5682 | +4.590 | tran_177.2MHz |
| 210.7 | 23.0216 | +5.569 | tran_210.7MHz |
| 250.5 | 26.0959 | +6.658 | tran_250.5MHz |

The transient gain leaves the band at 125.29 MHz (+3 dB edge), 1.000 times the AC figure. The comparison passes between 0.8 and 1.25 times.

## Offset

At typical (tt devices, nominal passives), 5.0 V, 27 C the offset bench ran 40 mismatch samples on the extracted cell (runs offset_seed01 to offset_seed40, seeds as signoff sets them). They give a mean of +0.424 % and a sigma of 2.507 % of full scale.

For the estimate, every instance's threshold was stepped by +/-1 mV through its delvto on the nominal cell (run threshold_steps, nominal offset +1.2e-09 %). The kit draws delvto with a sigma of 8.2 mV / sqrt(W L), W and L in um, independently for every instance.

| instance | role | W x L (um) | sigma Vth (mV) | offset per mV (% FS) | share (% FS) |
|---|---|---|---|---|---|
| X29 | M1 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X6 | M1 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X15 | M2 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X30 | M2 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X16 | M3 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X19 | M3 | 5.93 x 10 | 1.065 | -0.433 | -0.461 |
| X52 | M4 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X57 | M4 | 5.93 x 10 | 1.065 | +0.433 | +0.461 |
| X32 | M5 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X51 | M5 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X33 | M6 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |
| X9 | M6 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |
| X11 | M7 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X7 | M7 | 9.3 x 12.5 | 0.761 | -0.804 | -0.611 |
| X0 | M8 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |
| X10 | M8 | 9.3 x 12.5 | 0.761 | +0.804 | +0.611 |

The root sum of squares of the shares is 2.165 %, 0.864 times the sampled sigma. The comparison passes between 0.667 and 1.5 times.
