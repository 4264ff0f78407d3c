Second review of the plan
=========================

The cases below come from a second reading of the plan and the specification. Each was checked with the shortest simulation that would show it, and the studies named here hold the decks and figures. Only the cases that held for the plan are entered.

Followers outside the common centroid
-------------------------------------

The plan placed only the triode devices in common centroid and gave every follower its own well, spread over the cell. A threshold gradient between the upper followers (M5, M7) and the lower ones (M6, M8) then goes straight into Iout(0, 0), and mismatch samples, which draw random variation without any gradient, can't show it.

At 5.0 V tt 27 C, a 1 mV step between the follower pairs moved Iout(0, 0) by -2.07 % of full scale with followers of W/L 10/5 um (study ``follower_gradient``) and by -3.63 % at the first-cut sizes of design/sizes.toml (study ``placement_gradient``). The case held, at the lower end of its estimate. A triode step of the same size gave -1.83 %, so the followers matter about as much as the triode devices.

We now split every one of M1 to M8 into two units and place the followers in a common-centroid array of their own (ABCD over DCBA) with dummy units on every edge, as the triode devices are. On the drawn placement a linear gradient of 1 mV across the follower array, in x or in y, moved Iout(0, 0) by less than 1 fA, against +2.42 % of full scale for the same gradient with the followers unmatched (study ``placement_gradient``). The layout check will confirm that the units of each device share one centroid.

Offset checked at the typical corner only
-----------------------------------------

The locked specification requires every binding row at every corner, while the plan runs the 40 mismatch samples at tt only. At 5.0 V 27 C the same 40 seeds at ff gave a sigma 0.9 % larger than at tt (study ``offset_corners``), so a cell at 9.6 % at tt would reach about 9.7 % at ff rather than the 10.2 % of the case. The direction of the case held and its size did not. The offset bench is not built yet, and its pending row carries the rule that the samples run at all seven corners.
