Design review
=============

This table holds every finding of the design reviews of the stacked multiplier, from the first review of the plan (R1 to R10), the review of the work plan for the sizing flow (R11 to R15), the review of the reference, channel balance, crossings and datasheet steps (R16 to R21), the review of the differential block and the temperature study (R22 to R26), the conditions of the bandwidth and feedthrough figures (R27) and the second review of the plan (S1 and S2). Each row gives the failing case, how bad it would have been, the fix or the reason there is none, and the test or run in this project that covers it. A row whose part is not built yet says so, and that part also stands in ``signoff/pending``.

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
     - Each half's gate common mode is vcm above its own floor, so the upper copies are V(z) + vcm +/- x (interface notes).
     - Study ``vcm_error`` (runs tt_5v_27c_vcm+5mv and tt_5v_27c_vcm-5mv, schematic level at the sizer's sizes) fails its make if abs(Iout(0, 0)) reaches 0.5 % of full scale. LVS in ``signoff run`` places the divider between vdd, vcm and vss, and the offset row runs its mismatch samples on the extracted cell with the divider in it. The sizer sets the segment count from the divider's current and vcm budgets (sizing notes, Divider). A bench run inside sign-off with vcm forced off is not built, because the cell's vcm is its own divider's output.
     - built
   * - R2
     - The sizer checked mismatch only at 3.3 V, 27 C, while the offset per mV of mismatch is two to four times larger at 5.0 V, 125 C.
     - high: a design accepted at 9 % would read 20 to 30 % at sign-off.
     - The sizing check runs its 40 samples at tt, 5.0 V, -40 and 125 C, with a 30 % guard band, and the Pelgrom estimate is scaled by branch current over full scale.
     - The offset bench runs 40 fixed-seed samples at all seven corners and all nine supply and temperature points on the extracted cell in ``signoff run`` (2,520 runs), and every corner's worst case is at 5.0 V 125 C. Study ``bench_crosscheck`` sets a Pelgrom estimate from each finger's threshold sensitivity against 40 samples at tt 5.0 V 27 C (within a factor of 1.5). The sizer scales its Pelgrom estimate by each branch's sensitivity to a step of the model's threshold term at every condition, and ``make verify-sizes`` runs 40 samples at every corner and condition on the sized schematic (sizing notes, Sizing check result).
     - built
   * - R3
     - The CI budget counted runs but not time. The full library sections take 4 to 14 s a deck.
     - high: CI would have taken one to four hours and never landed.
     - Decks load the continuous model files as signoff does and sweep the grid in one nested DC analysis. CI reruns only the table solve.
     - ``dramul/spice.py`` loads the continuous files as signoff does (tests/test_spice.py), and the tables sweep 14,641 points in one nested DC analysis a deck. The stage times, measured on this machine, are in the design notes (Run times), and CI's log shows each stage.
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
     - The fault entry ``half_triode_width_offset`` fails spec:offset through its mean, and ``half_triode_width_x_feedthrough`` fails spec:x_feedthrough, both in ``signoff run``.
     - built
   * - R7
     - The body-tie fault could void the region run instead of failing it, if instances were mapped by all four nets.
     - medium: a crash is no catch.
     - Roles are keyed on gate, drain and source, and the body is read as data.
     - The fault ``upper_body_tie_to_ground`` is caught by LVS, by spec:triode_margin and by the layout check, which prints the M1a tie ring on vss instead of z. tests/test_measure_region.py: ``test_body_on_vss_still_gives_a_figure_at_its_real_threshold``. The follower_margin entry does not trip. Study ``body_tie_follower`` moved the ties of M1, M3 and M5 to vss in turn, and the least follower margin stayed at 482.1 mV or above (runs m1_tie_on_vss and m3_tie_on_vss at slow_nmos_fast_pmos, 3.0 V, 125 C, against 591.2 mV in run baseline), because that margin is about Vth,f + 0.23 Vov,f - y and neither the body effect nor a lower branch current can close it. signoff has no out-of-reach form for a fault entry, so this listed miss in ``signoff/pending`` holds the release.
     - built, one listed miss
   * - R8
     - The feedthrough rows measure almost nothing at nominal, because matched halves give zero feedthrough by symmetry.
     - medium: feedthrough from mismatch would have gone unmeasured.
     - Two stretch rows measure signed feedthrough under mismatch from the offset bench.
     - The offset bench prints x_feedthrough_signed_pct and y_feedthrough_signed_pct for every sample, and ``signoff run`` holds them to the two stretch rows. The nominal rows read under 1e-6 % of full scale at all 63 points on the extracted cell, as expected by symmetry.
     - built
   * - R9
     - The sizer's search and tables had no bound. A scalar root per grid point costs about 2 s a candidate, and 0 to 5.5 V tables came to 1.6 GB.
     - medium: CI time and disk.
     - Vectorised bisection, a fixed candidate set, tables to 3.0 V, raw files deleted after parsing.
     - The tables stop at 3.0 V and delete their raw files (tests/test_tables.py). The branch solve is a vectorised bisection over all 169 points at all 63 conditions, about 10 ms a candidate, and the search scores a fixed list of 360 candidates (sizing notes, Search). tests/test_search.py: ``test_committed_sizes_are_the_sizer_output_format``, and the ``[[rebuilt]]`` entry of ``signoff run`` holds design/sizes.toml to the sizer's output in CI.
     - built
   * - R10
     - The bandwidth figure could be missing on a fast cell, because Iout / y can dip and then rise without a -3 dB crossing.
     - medium: the row would have failed on a cell far above 10 MHz.
     - The bandwidth is the lowest frequency at which the response leaves +/-3 dB, and the top of the sweep is a printed lower bound where it never leaves.
     - tests/test_bandwidth_measure.py: a single pole placed within 2 %, a response that dips and then rises past +3 dB, two edges in both orders, and a response that never leaves the band (the top of the sweep, printed as a lower bound). Every point of the extracted cell leaves through +3 dB, so the bound case has been seen in the tests only.
     - built
   * - R11
     - A miss written as a pending row of our own fails the lock, because the project's copy of the locked list may only drop or narrow rows and add 'tool:' rows.
     - medium: every ``signoff run`` would fail on the lock.
     - A miss is written as a narrower row under the locked key (for example dramul:sizing:offset_sigma_accuracy), and the broad row goes only when nothing under it misses.
     - The lock check of every ``signoff run`` in CI.
     - built
   * - R12
     - The sizer could write a W that the sizes loader rejects, because the loader asks for a finger width on the 5 nm grid.
     - medium: ``make schematics`` and ``make gds`` would stop on the sizer's output.
     - The search steps the finger width on the grid and sets W from it, with 2 or 4 units a device. It steps by 10 nm, because the generator draws an odd multiple of 5 nm one step wider.
     - tests/test_search.py: ``test_finger_widths_land_on_even_grid_steps``, ``test_written_sizes_load_with_every_device_on_the_grid`` and ``test_written_sizes_build_through_make``.
     - built
   * - R13
     - New sizes would leave the half-width fault behind, because its patch edits M1's w in design/sizes.toml.
     - medium: both of its entries would fail as crashes, not catches.
     - The sizer's change refreshes the patch against the new sizes, half of the new W rounded down to keep the finger width on the grid.
     - tests/test_faults.py: ``test_fault_patch_applies_to_the_committed_tree`` and ``test_half_width_fault_halves_the_committed_m1``, and both half_triode_width entries tripping in ``signoff run``.
     - built
   * - R14
     - The sizing check ran benches that only signoff can run, because the region bench reads the netlist and header that signoff hands it.
     - medium: Dramul's own runner would have had to copy signoff's environment.
     - ``make verify-sizes`` calls ``signoff sim signoff/stacked_multiplier.toml BENCH --schematic`` and reads the spec/values.csv that it leaves.
     - tests/test_verify.py, and build/sizing/report.md of a ``make verify-sizes`` run, summarised in the sizing notes (Sizing check result).
     - built
   * - R15
     - Two steps of the work plan were far larger than their share of the work, because the layout check was bundled with a re-routed channel and the assembly split, and the equations step with moving eight studies.
     - low: the order of work, not the design.
     - The studies and the assembly split went first, then the layout check alone, and the channel balance came later with its own coupling figures.
     - none needed; the commits follow that order.
     - built
   * - R16
     - A 10 nm finger rule in the sizes loader breaks the half-width fault, because its patch gave M1 5.93 um over two fingers (2.965 um, off the 10 nm step).
     - medium: both half_triode_width entries would crash instead of tripping.
     - The loader refuses a finger count other than 2 or 4 and a finger width off the 10 nm step, and the same change refreshed the patch to 5.92 um.
     - tests/test_sizes.py (``test_limit``, cases ``finger_width_on_step``, ``finger_width_off_step`` and one to five fingers), tests/test_faults.py: ``test_half_width_fault_loads``, and both half_triode_width entries tripping in ``signoff run``.
     - built
   * - R17
     - The reference's rows would never be measured, because every locked row names cell stacked_multiplier and signoff reports a row as not measured for a bench that holds another cell.
     - medium: the comparison would have had no figures.
     - signoff/parallel_reference.toml carries rows of its own with cell parallel_reference, generated from the locked rows by ``python -m dramul.reference_rows``, and both configurations add unbounded stretch rows for full scale and Km. Every ``signoff sim`` of ``make reference`` has its own ``--out``.
     - tests/test_reference_rows.py (the generated rows equal the locked rows but for name and cell), tests/test_comparison.py, and the comparison table of ``make reference`` in CI.
     - built
   * - R18
     - The reference's sizes would be checked before anything built them, because a ``[[rebuilt]]`` entry whose built file is missing fails the run.
     - medium: every ``signoff run`` would end SIGNOFF FAIL.
     - ``make reference-sizes`` writes build/sizing/reference_sizes.toml and is a prerequisite of ``make signoff`` and ``make test``, and nothing in CI writes into design/.
     - The second ``[[rebuilt]]`` entry passing in every CI run.
     - built
   * - R19
     - A coupling check of two listed pairs would pass a layout that keeps an opposite-phase coupling (n4 to yp_hi 14.2 fF against 0.28 fF for n2 to yn_hi), and one that reads exact names would sum nothing where extraction names pieces NET__*.
     - high: the bandwidth row rose out of its band at 125 MHz through unequal coupling.
     - The channel is its own mirror under x -> -x, y -> -y, and ``make coupling`` holds every coupling against its mirror, folds NET__* pieces and stops on an unknown node.
     - tests/test_coupling.py, ``make coupling`` in CI, and the bandwidth row (754.3 MHz at its worst, design notes, Wiring balance).
     - built
   * - R20
     - The follower-margin fault can't stand as out of reach at a release, because out_of_reach belongs to an unmet [[spec]] row and the follower margin row is met.
     - medium: ``signoff run --release`` can't pass while the entry stands.
     - The analysis and three attempts are recorded, and the design notes and R7 say plainly that this listed miss, like the 'tool:' row, holds the release.
     - Study ``body_tie_follower``.
     - built, one listed miss
   * - R22
     - Shared upper input copies can't follow two outputs. Each stack's upper half stands on its own output, so with shared copies any difference between V(zp) and V(zn) lands on one upper half's gate common mode.
     - high: at 3 to 10 % of a stack's full scale per millivolt, a few millivolts between two real virtual grounds would use the whole offset row.
     - Each stack takes its own four upper copies on its own output (twelve input pins), and the lower copies stay shared (interface notes, Differential block).
     - tests/test_differential_runs.py, ``test_one_millivolt_between_outputs_keeps_the_offset_small``: the rendered block netlist with zn held 1 mV above zp keeps Id(0, 0) at 0.005 % of full scale at tt, 5.0 V, 27 C and 0.009 % at sf, 5.0 V, 125 C, under the 0.5 % it asserts, while copies shared on V(zp) give 2.2 % and 2.5 %.
     - built
   * - R23
     - The uncrossed planted case would crash instead of failing. With the reversed stack uncrossed, Id is zero apart from solver noise, so the fitted Kd has a random sign, and a negative one made the post script exit non-zero.
     - high: signoff counts a crash as no catch.
     - The locked row output_balance bounds kd_balance = Kd / (abs(K1) + abs(K2)) at 0.99. Under its bound the transfer post prints the supply and the balance figures, leaves the percentages out and exits zero.
     - tests/test_differential.py, ``test_uncrossed_block_prints_a_balance_near_zero_and_passes`` (I(zp) = I(zn), with residues of either sign) and ``test_percentages_follow_the_balance_bound``. The fault entry uncrossed_reversed_stack in signoff/differential_multiplier.toml, which ``make test`` runs, failed spec:output_balance at -6.5e-9 at all 63 points in the block's ``signoff run`` of the CI job of commit 0521ece (design notes, Differential block sign-off).
     - built
   * - R24
     - The block's sizing check would rewrite the first block's guard bands, because ``make verify-sizes`` grew bands in design/guard_bands.toml, which the stacked cell's and the reference's solves read.
     - high: their ``[[rebuilt]]`` entries would fail and the half-width patch would go stale.
     - The block has its own bands (design/differential_guard_bands.toml, first a copy of the stacked cell's), which only its own solve and its own sizing check read.
     - tests/test_differential.py, ``test_each_solve_reads_its_own_limits_and_bands`` (each solve's limits and bands files, recorded through the loaders) and ``test_other_solves_do_not_depend_on_the_block_files`` (the Makefile's rules).
     - built
   * - R25
     - The forward-to-reversed map left out the x exchange. M1F's gate is xp_hi_f and M1R's is xn_hi_r, so forward <-> reversed with zp <-> zn alone is no symmetry of the block's netlist.
     - high: the coupling check would compare C(n1, xp_hi_f) with C(n1r, xp_hi_r) and fail a balanced block by a whole gate-track coupling.
     - Each map is derived from the transistor table. The stacks map takes each device to its twin by role with zp <-> zn, n1 to n4 <-> n1r to n4r, the forward stack's upper copies to the reversed stack's and xp <-> xn in both halves, y fixed, and the x -> -x and y -> -y maps act within each stack.
     - tests/test_coupling.py, ``test_each_map_takes_the_block_netlist_onto_itself`` (every map on the rendered block netlist), ``test_swapping_the_outputs_alone_fails_the_self_map`` and ``test_stacks_map_fails_the_self_map_of_an_uncrossed_table``, and ``make differential-coupling`` in CI.
     - built
   * - R26
     - A second sign-off may not fit the CI hour on two cores, where today's CI takes 2,215 s and the block repeats the first block's spec counts on decks with twice the devices.
     - medium: CI would run over its budget.
     - The block's decks were timed on the schematic, and each costs about what the stacked cell's does. ``make test`` runs the two sign-offs side by side.
     - A fresh clone of commit 0521ece ran ``.ci/run`` under ``taskset -c 0,1`` in 2,545 s with exit 0, the block's sign-off included, while the other six cores were busy. The same clone, on an otherwise idle machine, ran the two sign-offs one after the other in 2,115 s against 1,906 s side by side (design notes, Run times).
     - built
   * - R27
     - The bandwidth and feedthrough figures omitted their conditions: ideal sources on the copies, a static grid.
     - medium: drivers of tens of kilohms miss 10 MHz.
     - The interface notes (Input copies) and the datasheets say both.
     - tests/test_datasheet.py
     - built
   * - S1
     - Followers outside the common centroid. A 1 mV step between the upper and lower follower pairs moves Iout(0, 0) by a few percent of full scale (study ``follower_gradient`` at W/L 10/5 um, and study ``placement_gradient``, run follower_step, at the sizes of design/sizes.toml).
     - high: a gradient goes straight into the offset, and mismatch samples can't show it.
     - Every device is split into two units, and the followers sit in a common-centroid array of their own with edge dummies. On the drawn placement a linear gradient in x or y leaves Iout(0, 0) within 0.001 % of full scale (0.017 nA under the x gradient since the rows became M5 M6 M8 M7 over M7 M8 M6 M5 for the balanced channel), while the same gradient on unmatched followers moves it by 2 % (study ``placement_gradient``, runs x_drawn, y_drawn and x_unmatched).
     - Study ``placement_gradient``. tests/test_placement.py checks the centroid of each device in the computed placement, and ``make layout-check`` on the drawn cell (tests/test_layout_check.py: ``test_a_unit_one_column_off_its_centroid_fails`` and ``test_the_centroid_tolerance_is_one_grid_step``).
     - built
   * - S2
     - The offset was checked at the typical corner only, while the locked specification asks for every corner.
     - low: the same 40 seeds gave a sigma only about 1 % larger at ff than at tt at 5.0 V 27 C (study ``offset_corners``).
     - The locked offset row names all seven corners.
     - The offset row in ``signoff run`` runs its 40 samples at all seven corners.
     - built
