Design review
=============

This table holds every finding of the design reviews of the stacked multiplier, from the first review of the plan (R1 to R10), the review of the work plan for the sizing flow (R11 onward) and the second review of the plan (S1 and S2). Each row gives the failing case, how bad it would have been, the fix or the reason there is none, and the test or run in this project that covers it. A row whose part is not built yet says so, and that part also stands in ``signoff/pending``.

Severity is high where the case would have made a sign-off row fail or a check give a wrong verdict, medium where it would have cost a run, a catch or a figure's accuracy, and low where the simulated effect was small.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 22 23 8

   * - id
     - finding and failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - The divider's error set the offset. With z and the lower copies on vcm and the upper copies on vdd, 1 mV of vcm error moved Iout(0, 0) by 3.4 to 10.6 % of full scale at 5.0 V tt.
     - high: the offset row would have needed 40,000 um2 of resistor a string.
     - Each half's gate common mode is vcm above its own floor, so the upper copies are V(z) + vcm +/- x (docs/interface.md).
     - Study ``vcm_error`` (vcm 5 mV off, schematic level). LVS in ``signoff run`` places the divider between vdd, vcm and vss. The offset row with the divider's mismatch in it comes with the offset bench.
     - partly built
   * - R2
     - The sizer checked mismatch only at 3.3 V, 27 C, while the offset per mV of mismatch is two to four times larger at 5.0 V, 125 C.
     - high: a design accepted at 9 % would read 20 to 30 % at sign-off.
     - The sizing check runs its 40 samples at tt, 5.0 V, -40 and 125 C, with a 30 % guard band, and the Pelgrom estimate is scaled by branch current over full scale.
     - Not built. Studies ``offset_follower_length`` and ``scaled_first_cut`` ran 40 samples at tt 5.0 V, -40, 27 and 125 C outside the sizer, and the first cut was chosen from them.
     - not built
   * - R3
     - The CI budget counted runs but not time. The full library sections take 4 to 14 s a deck.
     - high: CI would have taken one to four hours and never landed.
     - Decks load the continuous model files as signoff does and sweep the grid in one nested DC analysis. CI reruns only the table solve.
     - ``dramul/spice.py`` loads the continuous files as signoff does (tests/test_spice.py), and the tables sweep 14,641 points in one nested DC analysis a deck. The stage times, measured on this machine, are in docs/design.md, and CI's log shows each stage.
     - built
   * - R4
     - One n-well ring could not isolate many p-wells, because inside a deep n-well all area not covered by n-well is one p-well.
     - high: the body ties of z, n1 to n4 and vss would have been shorted, failing LVS.
     - Every unit sits in its own hole of an n-well mesh tapped to vdd.
     - LVS in ``signoff run`` matches every body on its own net. ``make layout-check`` finds every unit alone in its isolated p-well with a closed n-well enclosure on vdd. tests/test_layout_check.py: ``test_two_touching_p_wells_fail``, ``test_a_missing_n_well_enclosure_fails`` and ``test_an_untapped_n_well_fails``.
     - built
   * - R5
     - Two constants were both called K. At tt, 27 C, 3.3 V the device's 4 Kn is near 1950 uA/V2 while the fitted gain was 656 uA/V2.
     - medium: a full scale taken from 4 Kn would be three times too high. Simulated figures were not affected.
     - Kn is the device constant and Km the fitted gain. Full scale uses Km, and the equations carry the follower's overdrive.
     - tests/test_equations.py: ``test_follower_form_matches_level1_cell`` and ``test_paper_form_misses_the_cell_by_far`` (the level-1 cell gives 0.397 of 4 Kn x y). build/equations/report.txt names Kn and Km apart.
     - built
   * - R6
     - The half-width fault might not fail the offset row, because its main effect is a mean shift that a spread alone need not show.
     - medium: a fault of the specification would have gone uncaught.
     - The locked offset row is signed, from -10 to +10 %, so the mean counts.
     - Not built. The fault ``half_triode_width`` comes with the offset bench.
     - not built
   * - R7
     - The body-tie fault could void the region run instead of failing it, if instances were mapped by all four nets.
     - medium: a crash is no catch.
     - Roles are keyed on gate, drain and source, and the body is read as data.
     - The fault ``upper_body_tie_to_ground`` is caught by LVS, by spec:triode_margin and by the layout check, which prints the M1a tie ring on vss instead of z. tests/test_measure_region.py: ``test_body_on_vss_still_gives_a_figure_at_its_real_threshold``. The follower_margin entry does not trip, because only M1's body moves, and it is a listed miss in ``signoff/pending``.
     - built, one listed miss
   * - R8
     - The feedthrough rows measure almost nothing at nominal, because matched halves give zero feedthrough by symmetry.
     - medium: feedthrough from mismatch would have gone unmeasured.
     - Two stretch rows measure signed feedthrough under mismatch from the offset bench.
     - Not built. The offset bench will print both signed figures for each sample.
     - not built
   * - R9
     - The sizer's search and tables had no bound. A scalar root per grid point costs about 2 s a candidate, and 0 to 5.5 V tables came to 1.6 GB.
     - medium: CI time and disk.
     - Vectorised bisection, a fixed candidate set, tables to 3.0 V, raw files deleted after parsing.
     - The tables stop at 3.0 V and delete their raw files (tests/test_tables.py), 15 decks in 22 s with two workers. The vectorised solve and its test come with the sizer.
     - partly built
   * - R10
     - The bandwidth figure could be missing on a fast cell, because Iout / y can dip and then rise without a -3 dB crossing.
     - medium: the row would have failed on a cell far above 10 MHz.
     - The bandwidth is the lowest frequency at which the response leaves +/-3 dB, and the top of the sweep is a printed lower bound where it never leaves.
     - Not built. The measurement cases come with the bandwidth bench.
     - not built
   * - R11
     - A miss written as a pending row of our own fails the lock, because the project's copy of the locked list may only drop or narrow rows and add 'tool:' rows.
     - medium: every ``signoff run`` would fail on the lock.
     - A miss is written as a narrower row under the locked key (for example dramul:sizing:offset_sigma_accuracy), and the broad row goes only when nothing under it misses.
     - The lock check of every ``signoff run`` in CI.
     - built
   * - S1
     - Followers outside the common centroid. A 1 mV step between the upper and lower follower pairs moved Iout(0, 0) by 2.07 % of full scale at W/L 10/5 um (study ``follower_gradient``) and by 3.63 % at the first-cut sizes (study ``placement_gradient``).
     - high: a gradient goes straight into the offset, and mismatch samples can't show it.
     - Every device is split into two units, and the followers sit in a common-centroid array of their own with edge dummies. On the drawn placement a 1 mV gradient moved Iout(0, 0) by under 1 fA (study ``placement_gradient``).
     - Study ``placement_gradient``. tests/test_placement.py checks the centroid of each device in the computed placement, and ``make layout-check`` on the drawn cell (tests/test_layout_check.py: ``test_a_unit_one_column_off_its_centroid_fails`` and ``test_the_centroid_tolerance_is_one_grid_step``).
     - built
   * - S2
     - The offset was checked at the typical corner only, while the locked specification asks for every corner.
     - low: the same 40 seeds gave a sigma 0.9 % larger at ff than at tt at 5.0 V 27 C (study ``offset_corners``).
     - The locked offset row names all seven corners.
     - Not built. The offset bench runs its 40 samples at every corner.
     - not built
