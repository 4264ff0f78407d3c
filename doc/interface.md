# stacked_multiplier interface

The cell takes two differential inputs, x and y, and gives a single-ended current at z that is proportional to x times y. The output z must be held at VDD/2 by the load (a virtual ground, such as the summing node of a transimpedance stage). Positive Iout leaves the cell at z, and Iout = (I1 + I3) - (I2 + I4), where I1 to I4 are the branch currents of the upper and lower halves.

## Pins

| pin | kind | level | description |
|---|---|---|---|
| vdd | supply | 3.0 to 5.0 V | supply of both halves and of the divider |
| vss | supply | 0 V | ground, the substrate ring and the lower half's floor |
| z | output | VDD/2 | current output into a virtual ground at VDD/2 |
| vcm | output | VDD/2 | common-mode reference from the res_xhigh_po divider |
| xp_hi | input | V(z) + vcm + x | gate of M1 |
| xn_hi | input | V(z) + vcm - x | gate of M3 |
| yp_hi | input | V(z) + vcm + y | gate of M5 |
| yn_hi | input | V(z) + vcm - y | gate of M7 |
| xp_lo | input | vcm + x | gate of M4 |
| xn_lo | input | vcm - x | gate of M2 |
| yp_lo | input | vcm + y | gate of M6 |
| yn_lo | input | vcm - y | gate of M8 |

x and y are single-sided deviations, so a gate pair sees a differential voltage of 2x (or 2y). The specification covers x and y from -150 to +150 mV.

## Input copies

Each input must arrive as two differential copies, one for each half, and each copy's common mode is vcm above the floor of its own half.

- The lower half sits on vss, so its copies are vcm + x and vcm - x (and the same for y).
- The upper half sits on z, so its copies are the same signal level-shifted by the output's voltage, V(z) + vcm + x and V(z) + vcm - x. With z at VDD/2 this is nominally vdd + x and vdd - x.

Both halves are referred to vcm on purpose. The cell is very sensitive to a difference between the two halves' gate common modes: at 5.0 V, 1 mV of difference moves Iout(0, 0) by 3 to 10 % of full scale. When both copies are built from vcm, an error of the divider moves the common mode of both halves together. That changes the gain Km slightly but gives no offset. An error of z reaches the triode drains only through the followers' output conductance.

The divider itself is two equal strings of res_xhigh_po segments, vdd to vcm and vcm to vss, drawn interleaved with a dummy segment at each end. Its budget is part of the interface:

| budget | value |
|---|---|
| divider current, at every corner, supply and temperature | at most 2 % of the 300 uA supply limit (6 uA) |
| vcm error from the segments' mismatch, 3 sigma | at most 0.5 % of VDD (25 mV at 5.0 V) |

The sizer picks the least segment count that meets both. Four segments of 0.69 by 50 um a string draw 3.97 uA at 5.0 V with nominal resistors and 4.67 uA with low ones, and hold vcm within 0.41 % of VDD. The substrate bias of the upper string sits vcm 1 to 2 mV above VDD/2.

## Driver rail

The upper copies reach V(z) + vcm + 150 mV, which is 150 mV above vdd when z sits at VDD/2. The driver of xp_hi, xn_hi, yp_hi and yn_hi therefore needs a supply rail above vdd, by at least 150 mV plus its own output headroom. There is no room to lower these copies instead: at 3.0 V ss -40 C the triode margin of the upper half is already the binding limit.
