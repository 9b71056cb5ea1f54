Design review
=============

The plan (the ceslope architecture) was reviewed before any design work by
reviewers who had no part in it and were given only the specification and the
plan. Concrete cases were worked through it for ordinary operation, for limits,
errors and mode changes, and for the budgets, and only faults that could be
shown with a failing case were reported. Most cases were shown with small
ngspice, OpenSTA or Yosys runs. Finding 12 came from a probe run made after
that round. The plan was then fixed as the table says, and no requirement of
the ceslope specification was eased.

Where the part that a finding concerns is not built yet, the last column
names the step of the specification that will carry the test. Until that test
is built it stands on the pending list (signoff/pending), which CI prints.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - sg13g2 mismatch moves more than the threshold. For the sg13g2_inv_1
       PMOS (1.12/0.13 um) one sigma of each kit parameter moves the
       on-current by 1.24% (delvto), 2.39% (dl), 0.60% (factuo) and 0.35%
       (dw). Vth_sl sees delvto and about a quarter of dl, so a sensitivity
       sigma built on Vth_sl alone came out near half the direct Monte Carlo
       sigma for cell_rise. On the sg13g2_buf_8 output PMOS the kit spreads
       the on-current by 2.44% where the Vth_sl route predicts 0.46%. sky130
       draws only sw_mm_vth0 and is not affected.
     - high
     - A second sensitivity term carries the current factor as ln(gm_max),
       with its sigma and its correlation with Vth_sl from step 3, and a
       device Jacobian from delvto and mulu0 or factuo to the two extracted
       figures. The Vth_sl term alone is reported beside the total. If the
       two terms still miss, a term for each kit mismatch parameter is the
       next step.
     - Step 4. Held-out check on sg13g2_buf_8 and sg13g2_inv_1 rise, and one
       400-sample inv_1 run with factuo, dw and dl set to zero to confirm the
       split. Not built yet, so it stands on the pending list.
   * - 2
     - CI did not fit on 2 cores. Central differences over a 7 x 7 grid for
       the 17 sky130 arc and side-state pairs take about 22,400 transients
       (90 to 116 CPU minutes at 0.25 to 0.29 s each), and held-out Monte
       Carlo at 400 samples adds 16,800 more. The first budget of 20 minutes
       on 8 cores is itself 80 minutes on 2.
     - high
     - The simulation budget is 80 CPU minutes, counted as runs times their
       measured time. Parallel devices with the same terminals are shifted as
       one group (sky130_fd_sc_hd__nand3_4 goes from 24 devices to 6 groups,
       sky130_fd_sc_hd__mux2i_2 from 18 to 10). Held-out Monte Carlo runs on
       a fixed list of arcs. The direct Monte Carlo Liberty is written by the
       full run and committed.
     - .ci/run prints the ngspice run count and CPU minutes of each stage
       (truth table, nominal tables, pin capacitance per cell). The
       sensitivity and held-out stages are not built yet and stand on the
       pending list.
   * - 3
     - The 10% held-out bound was not three standard errors. At
       sky130_fd_sc_hd__a21oi_1 B1 rise with 50 fF the sigma is 12 to 16 ps,
       so 10% governs. Device sigma from 200 samples carries 5.0% error
       shared by every sky130 entry, and 400 Monte Carlo samples carry 3.5%,
       so 10% was 1.6 combined standard errors. A perfect method would miss
       about 8% of points and pass all 48 sky130 points only 23% of the time,
       with the outcome fixed for good by the seeds. Taking the largest of
       three noisy sigmas adds about 3% more.
     - high
     - Ten copies of every cell transistor size on each die give 2,000 device
       samples, and held-out Monte Carlo uses 1,000 samples at a fixed list of
       points. The combined error (about 3.2%) is printed beside every
       comparison. The choice of side state for the comparison was changed
       after the second reading (case 14 below).
     - Step 4. The combined error column of ``ceslope check heldout``. Not
       built yet, so it stands on the pending list.
   * - 4
     - The planted pooling fault could not fail. With sensitivity and direct
       Monte Carlo sigma pooled by the same code, a patch that takes the
       minimum changes both sides alike (a21oi_1 B1 side states at 1.85, 2.26
       and 2.63 ps at 5 fF), so the patched copy passes. A check on internal
       numbers lets swapped rise and fall tables and a variance written as
       sigma escape in the same way.
     - high
     - The held-out check reads the written Liberty back, computes the Monte
       Carlo sigma of each side state from the raw delays with its own code,
       and picks the worst state itself. Every pick of a worst state is
       tested with unequal values in both orders.
     - For nominal tables the slowest side state is picked by code tested
       with unequal values in both orders (cargo tests
       ``cell::arcs::tests::slowest_in_both_orders`` and
       ``cell::nominal::tests::pool_takes_slowest_state_in_both_orders``).
       The sigma pooling, the read-back held-out check and the ``[[fault]]``
       entries belong to step 4, are not built yet and stand on the pending
       list.
   * - 5
     - OpenSTA path sigma cannot meet a 10% path bound. In normal POCV mode
       OpenSTA 3.1.0 adds stage delay sigmas in quadrature and does not carry
       slew sigma into the next stage. A three-inverter library with zero
       delay sigma and 0.05 ns slew sigma gave 0.1928 ns with and without
       POCV. With dD/dSlew_in of 0.37 to 0.42 for inv_1, a six-stage chain
       comes out 25 to 40% above the OpenSTA sigma at transistor level.
     - high
     - The path gate holds nominal path delay to 10%. The OpenSTA path sigma
       is printed against 400 path samples with its measured error, beside
       the first-order path sigma of ceslope with slew coupling. A
       single-stage path checks that OpenSTA applies the table.
     - Step 4. The six-stage inv_1 path deck and sta/paths.tcl. Not built
       yet, so it stands on the pending list.
   * - 6
     - Vth_beta peaks at the end of the sweep for long pfet_01v8_hvt. At
       W = 5 um and Vd = -1.8 V the peak of d(sqrt Ids)/dVg sits at 1.800 V
       for L = 4 and 20 um. From L = 2 um the derivative stays within 1% of
       its maximum from 1.5 V on, so mismatch moves the peak between the
       interior and the edge.
     - medium
     - pfet_01v8_hvt reaches its decade in sqrt(WL) through W, with L at
       1 um or less, and the sizes are checked at the slow corner. A
       synthetic square-law case with no interior peak must report an
       extraction failure.
     - Step 1: the kit file sets ``plan_l_max = 1.0`` for pfet_01v8_hvt,
       and unit test
       ``device::plan::tests::the_high_threshold_plan_stays_at_or_below_one_micron``
       refuses L = 1.01 um and takes 1.0 um. The sizes are not checked at
       the slow corner, because no kit has a slow corner yet
       (ceslope:corner:sky130-slow stands on the pending list). Step 2: the
       synthetic square_law case, whose gm and d(sqrt Ids)/dVg keep rising
       to the end of the sweep, reports peak-at-edge for vth_gmmax, gm_max
       and vth_beta in the synthetic test
       ``every_definition_lands_on_its_analytic_threshold``, and
       ``the_cases_hold_each_kind_of_curve`` holds the analytic file to
       those failures.
   * - 7
     - The bin check refused every sg13g2 size. The PSP cards in
       sg13g2_moslv_parm.lib hold no lmin, lmax, wmin or wmax, so sg13_lv_nmos
       at 0.74/0.13 um (inv_1) lay outside every bin. Reading no bins as no
       limit would let L = 0.013 um run.
     - medium
     - sky130 limits come from the model bins read from models_fet.spice.
       sg13g2 limits come from the valid range stated in cornerMOSlv.lib
       (L 0.13 to 10 um, W 0.15 to 10 um), taken per finger in
       kits/sg13g2.toml. Every cell transistor is checked before any run.
     - Unit test ``kit::tests::size_limits_just_past_each_edge`` tries a
       size just past each limit of every device of both kits beside the
       nearest legal size, and ``kit::tests::refuses_nokit`` the made-up
       kit. Unit tests ``device::plan::tests::a_planned_size_outside_the_kit_names_itself``
       and ``a_plan_needs_five_sizes_and_a_decade`` check the size plan
       before any deck is written.
   * - 8
     - The sky130 FET includes alone fail to load with "Undefined parameter
       [corner_factor]", because only the .param lines of the section set
       it.
     - medium
     - The deck keeps the .param lines of the section, read from
       sky130.lib.spice.
     - Cargo test ``kit::tests::sky130_fet_part_keeps_params``, and the cargo
       test tests/fet_part.rs, which runs one a21oi_1 arc delay with the
       whole tt section and with the FET part. The two must agree within
       0.1%.
   * - 9
     - A direct Monte Carlo Liberty written in CI for one cell is not a
       library. A one-cell a21oi_1 file gave "Mapping has failed" in Yosys
       with both ABC scripts, and a file with every cell but Monte Carlo
       sigma for only one is not a Monte Carlo library.
     - medium
     - The direct Monte Carlo Liberty is written whole by the full run and
       committed. CI judges it with signoff and maps it with Yosys but does
       not rebuild its sigma tables. Its sigma tables gained a check after
       the second reading (case 15 below).
     - Step 4. Yosys mapping of every written file: CI runs
       ``ceslope check-yosys`` on every library in build/lib and liberty/,
       and the cargo test tests/yosys.rs
       (``a_library_of_a21oi_1_alone_fails`` gives "Library with only 1
       cell classes cannot be used"). The direct Monte Carlo Liberty is not
       written yet, stands on the pending list, and will be mapped by the
       same glob once it is committed.
   * - 10
     - The step 3 hand check fails for sg13g2 on a short wide device. At
       W = 10 um and L = 0.13 um the absolute dl term gives about 5.4 mV um
       against the 3.9 mV um of the kit, 38% apart.
     - medium
     - The hand check runs on the longest and widest device of each flavour.
     - Cargo test
       ``mismatch::sigma_of_the_largest_sizes_agrees_with_the_kit_mismatch_coefficients``
       on 200 fresh samples of each flavour, printed by CI. All seven
       flavours pass, the widest gap being +9.7% (sg13_lv_pmos 10/10 um).
       A variance written as a sigma and sigma x LW in place of
       sigma x sqrt(LW) each fail it.
   * - 11
     - A Savitzky-Golay window of 17 points moved Vth_sl by 1.5 mV on a 5 mV
       grid, against 0.61 mV at 11 points.
     - medium
     - The window is at most 11 points. The extraction fits 5 points,
       because on the nominal kit curves the shift between fits of 3, 5
       and 7 points grows as the bias of the fit, not as noise.
     - Step 2: unit test
       ``device::extract::tests::window_just_past_its_limits`` takes 11
       points and refuses 12. Every synthetic definition lands within
       1 mV in ``every_definition_lands_on_its_analytic_threshold``, the
       worst being Vth_sl(0.4) at 0.11 mV with the quadratic fit of the
       time. Cases 52 and 59 replaced it by a cubic fit of 5 to 7 points,
       and the unit test now takes 5 and 7 points and refuses 3, 8 and 9.
   * - 12
     - On sky130 pfet_01v8_hvt 1.0/0.15 um at high Vd the drain current falls
       from 3.3 pA at Vg = 0 to 2.9 pA at 0.1 V before it rises. S is
       negative there, and a search from the least S found a false crossing
       at 0.11 V instead of about 1.10 V.
     - high
     - Vth_sl takes the first upward crossing after the least positive S. A
       synthetic case with a falling leakage floor must give its analytic
       Vth_sl.
     - Step 2: the synthetic leakage_floor case falls from 3.27 pA at
       Vg = 0 to 2.89 pA at 0.1 V and passes S_th downwards at 0.134 V, and
       its extracted Vth_sl lies within 0.11 mV of the analytic 0.987 V and
       0.883 V in ``every_definition_lands_on_its_analytic_threshold``. With
       the crossing taken in either direction the case lands at 0.134 V,
       854 mV off, and the test fails. Unit
       test ``device::extract::tests::the_least_positive_slope_in_both_orders``
       puts the steeper stretch first and then second.

Second reading
--------------

A second reading of the fixed plan found four more cases. Nothing was
simulated for them, and the numbers in cases 14 and 16 are illustrations. Each
holds for the plan as written, and each lets a wrong sigma table ship, so all
four are rated high. All four concern step 4, which is not built yet, so each
stands on the pending list with its rule until its test is built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - No check looks at the transition sigma tables. The held-out check and
       the single-stage OpenSTA path test only delay sigma, and signoff
       judges nominal delay and slew. Swapped or doubled
       ocv_sigma_rise_transition and ocv_sigma_fall_transition tables would
       ship.
     - high
     - Every held-out sample records output slew, and all four sigma tables
       are gated on both edges at 10% or 0.5 ps. The swap fault is extended
       to the transition tables.
     - Step 4 held-out check and the swap ``[[fault]]`` entry. Pending.
   * - 14
     - The held-out check can miss the side state with the worst real sigma.
       Comparing the table only with the direct sigma of the state whose
       sensitivity sigma is largest lets an underestimated state pass. At
       a21oi_1 B1 rise, state A might have 8.0 ps sensitivity and 8.1 ps
       direct sigma, and state B 7.8 ps and 9.6 ps. The table holds 8.0 ps
       and passes at 1%, while the true worst is 9.6 ps and the table is 17%
       (1.6 ps) low.
     - high
     - The sensitivity sigma of each side state is gated against the direct
       sigma of that same state. The table is gated against the largest
       direct sigma over all states, with the combined standard error
       printed.
     - Step 4 held-out check, per state and pooled. Pending.
   * - 15
     - The direct Monte Carlo Liberty ships sigma tables that nothing checks.
       CI runs signoff on it, and signoff judges only delay and slew.
     - high
     - CI reads the committed direct Liberty back and compares its
       interpolated sigma with the fresh 1,000-sample held-out results. The
       file states the sample count behind its tables.
     - Step 4 read-back of the direct Monte Carlo Liberty in CI. Pending.
   * - 16
     - Most arcs can ship without any comparison of sensitivity sigma with
       Monte Carlo. sg13g2_buf_8, for example, has two stages and folded W
       and L offsets that could leave its sensitivity sigma 20% low with
       nothing to measure it.
     - high
     - The full run (``make full``) runs the held-out check on every arc and
       edge, and leaves out and lists the arcs that miss. The CI list holds
       at least one arc of every cell.
     - Step 4 held-out check in the full run, and the CI arc list. Pending.

Review of the cell deck engine
------------------------------

The change to cell decks of one copy with a ``.control`` loop had a review of
its own, by one reviewer with only the specification and the plan, who ran
each case in ngspice 45. The engine was then built with the fixes below.
Case E5 concerns the sigma tables, which are not built yet, and stands on the
pending list with them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A one-copy deck that moved the ramp from pin A to pin B of
       sky130_fd_sc_hd__nand3_4 with ``alter va dc = 1.8`` kept A ramping,
       with no error and exit 0. The B arc came out 19% high on fall and 31%
       low on rise.
     - high
     - Every input is a PWL source, and every run sets the PWL of every
       input. Each run prints the least and greatest voltage of every input,
       and the parser checks them against the run's side state.
     - Cargo test ``engine::ramp_moves_from_a_to_b``: the B run after an A
       run equals the B run alone (both 46.7688 ps). Unit test
       ``spice::control::tests::input_level_outside_its_state_fails``.
   * - E2
     - Loop values from ``compose`` became one subtraction and an index past
       the end was clamped, so three delvto runs gave the same 69.022 ps and
       the central difference was 0. Only a warning was printed.
     - high
     - Runs are written out with literal values, and a vector literal takes
       no negative number. Each run prints the read-back of every value it
       set, and a mismatch fails the deck. A warning outside the kit's
       allowed list fails the deck.
     - Cargo tests ``engine::load_that_is_not_read_back_fails`` and
       ``engine::warning_outside_the_list_fails``, and unit tests
       ``spice::control::tests::read_back_that_differs_fails`` and
       ``block_refuses_negative_vector_values_and_unequal_runs``.
   * - E3
     - A loop deck that kept every plot took 213.5 CPU s and 456 MB for the
       1,105 runs of the nand3_4 A arc, against 96.6 s and 41 MB with
       ``destroy all`` after each run.
     - high
     - The plot of each run is destroyed once its results are printed. Every
       stage line gives the peak memory of an ngspice process beside its CPU
       time.
     - ``ceslope benchmark``, run by CI, prints the CPU time of a late run of
       a 250-run deck over that of an early one. The stage lines of CI.
   * - E4
     - ``.option autostop`` ended the first run of a loop deck at 20 fs, so
       its measures failed.
     - medium
     - Loop decks do not use autostop. A run ends on ``stop when`` instead,
       and every run carries every measure.
     - Cargo test ``engine::arc_decks_loop_without_autostop_compose_or_while``
       over every arc deck of both kits, and unit test
       ``spice::control::tests::missing_garbled_or_extra_lines_fail``.

Changes made while building
---------------------------

These changes to the plan came from runs made while building. They were not
part of either reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The kits' own index grids are too coarse for the bound between points.
       In the signoff run on the first build, which kept the 7 x 7 kit
       grids, sky130_fd_sc_hd__nand3_4 B-Y cell_fall was 5.8% low at the
       centre of the last slew interval (slew 1.075 ns, load 99 fF). In the
       first round of ``ceslope cells`` on sky130_fd_sc_hd__a21oi_1, the
       B1-Y cell_fall centres missed by up to 2.5 times the bound near slew
       1 ns and load 2 fF.
     - high
     - The centre of every interval is simulated. Where the bilinear lookup
       misses it by more than 80% of the bound (5% or 2 ps), the midpoints
       of the interval's edges pick the axis to split, and the interval is
       split. At most three rounds are run, and each cell keeps its own
       grid.
     - The worst centre of every cell is printed by ``ceslope all``, and
       signoff arcs judges one grid point and one centre of every table.
   * - 18
     - A transition table taken from the slowest side state jumps where two
       states cross. In ``ceslope all`` with transitions taken from the
       slowest state, the rise_transition centre of the non-unate S pin of
       sky130_fd_sc_hd__mux2i_2 still missed by 1.8 times the bound after
       three rounds of splitting.
     - medium
     - The transition tables hold the largest transition over the side
       states at each point, so they are continuous. Delay still comes from
       the slowest state.
     - Cargo test
       ``cell::nominal::tests::pool_takes_slowest_state_in_both_orders``
       with the largest transition in either state, in both orders.
   * - 19
     - The nominal stage of sky130_fd_sc_hd__nand3_4 cost 6.75 CPU minutes in
       108 decks of up to 22 copies each, for 1,344 points, where the same
       points need about 1.2 CPU minutes of transient analysis. Most of the
       rest went to reading a netlist copy per point and to marching every
       copy at the smallest time step.
     - high
     - A cell deck holds one copy and runs every point of an arc and side
       state in its ``.control`` block, with the fixes of E1 to E4. The
       stage took 1.32 CPU minutes in 9 decks (both stages measured with
       ``ceslope cells --kit sky130 --cells sky130_fd_sc_hd__nand3_4 --jobs
       2`` on one machine). With the floor taken from CPU time (case 38),
       the same command on another machine took 2.47 CPU minutes, 1.03
       times the CPU time that its decks spent after reading the netlist.
       The time step bounds are unchanged.
     - Cargo test ``engine::arc_decks_match_one_transient_per_edge``: at
       three grid points of each kit the loop deck agrees with a one-copy
       deck of one transient within 0.1% (both edges, delay and slew).
       Cargo test ``engine::delvto_shift_moves_only_its_own_run`` for
       instance shifts, and the stage lines of CI.
   * - 20
     - A ``stop when time > T`` condition ends a run at the end of its ramp
       only in the first run of a deck. Once an earlier run has ended later
       than T, ngspice prints "command 'stop' would set breakpoint in the
       past, ignored!" and the run goes on to its stop time.
     - medium
     - The end of the ramp is found on the input voltage itself
       (``v(in_a) > 0.999999 VDD``), ANDed with the output level.
     - The warning check of every loop deck, which caught it on the first
       run of sky130_fd_sc_hd__inv_1.
   * - 21
     - Pin capacitance came from the first side state only. On
       sky130_fd_sc_hd__mux2i_2 pin S that state gave 5.65 fF rise and the
       other 6.04 fF, so the written value was 6.5% low.
     - medium
     - Every side state under which an output follows the pin is
       simulated, and the library gets the largest rise, fall and mean
       capacitance. ``ceslope check-pincap`` takes the largest over the
       states with its own code.
     - Unit tests ``cell::pincap::tests::largest_over_states_in_both_orders``
       and ``check::tests::greatest_in_both_orders``, and the mux2i_2 S
       check in CI (5.70 fF and 6.06 fF settled).
   * - 22
     - Rise and fall capacitance of sg13g2_nor2_2 A were 2% apart (6.47 and
       6.60 fF) because the charge was integrated over a fixed 2 ns. When A
       rises, the node between the series PMOS is left at about 0.39 V and
       reaches its DC level of 0.19 V only through subthreshold current,
       over about 5 us. It couples to A with about 0.79 fF, and that is the
       whole difference. Floating nodes of mux2i_2 take milliseconds.
     - medium
     - The ramp source current is integrated in the circuit, the run lasts
       20 ms with a large step once the edge is over, the DC current of each
       steady state is taken off, and the charge is read where it has
       settled to 1e-5. A fixed count of time constants cannot be used,
       because the time constant runs from about 1 us to milliseconds
       between cells. A trapezoid over the currents was not used, because
       under gear it missed the charge by up to 1.4% at large steps.
     - Unit tests ``cell::pincap::tests::settles_at_the_first_steady_reading``
       and ``leakage_of_both_states_is_taken_off``. ``ceslope check-pincap``
       on nor2_2 A gives 6.6007 fF rise and fall, equal to the written
       values within 0.001%.
   * - 23
     - Refinement stopped after three rounds and returned success where a
       centre still missed. With no round allowed, sg13g2_inv_1 was written
       with A-Y cell_rise at 282% of the bound, exit 0 and no pending row.
     - high
     - A cell whose table misses a centre by more than the bound after the
       last round is left out of the written library. ceslope prints the
       row it needs (``NAME:liberty:CELL/CORNER/present`` with the measured
       error) and fails unless signoff/pending holds it.
     - Unit tests ``cell::nominal::tests::a_step_that_cannot_converge_is_a_miss_at_the_round_cap``,
       ``a_centre_just_past_the_bound_is_a_miss`` and
       ``flow::tests::a_cell_that_misses_at_the_round_cap_is_left_out_and_needs_its_row``.
   * - 24
     - A point simulated twice would cost twice. A profile of the first build
       counted 672 simulated points of nand3_4 where its tables hold 330.
       None was simulated twice: the rest are interval centres and edge
       midpoints, which test the tables between points.
     - low
     - Points are kept by arc, side state, edge, slew and load, and a deck
       holds only those not yet simulated, so an interval centre that
       becomes a grid point is taken from its first run, and a point asked
       for twice is an error.
     - Unit test ``cell::nominal::tests::split_centre_becomes_a_grid_point_and_is_not_simulated_again``.
       ``ceslope all`` prints the points simulated for each cell (1,344
       point and edge pairs for nand3_4, as in the first build).

Second reading of the built code
--------------------------------

A reading of the built code with small runs found six more faults, each shown
with a failing case. Cases 25 to 28 are now tests and case 29 is a signoff
fault, each seen to fail on the fault and pass on the fix. Case 30 is checked
by counting the folders that ``make test`` leaves.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - A model file could be left out of the cache key. The digests followed
       only ``.include`` and ``.lib`` targets found beside the including
       path, skipped the rest without a word, and did not know ``.inc``.
       With a models folder of links into a real copy, ngspice read
       sg13g2_moslv_parm.lib beside the real path of cornerMOSlv.lib, the
       deck header had no digest for it, and a changed toxo gave 0 runs and
       a stale library.
     - high
     - Includes are resolved as ngspice 45 resolves them: every line that
       starts with ``.inc``, the run folder, then the sourcepath that ngspice
       reports, then the including folder, and ``.lib`` sections beside the
       library's real path. An include that cannot be found is an error.
     - Cargo test ``model_cache::an_edited_model_file_is_simulated_again``
       on a kit copy with that link layout. On the old code it fails at the
       header, and without that assertion it gives 1 run and 2 cached where
       2 runs are due. Unit tests ``spice::includes::tests`` cover each
       include form, sections, links, sourcepath order and missing files.
   * - 26
     - The pending check trusted spelling. ``sky130hd:Arcs:...``, a held-out
       row whose reason began "not built yet" but reported a 14% miss, an
       LVF row that reported a 14% miss, ``ceslope:path`` and
       ``ceslope:held-out`` all passed, and so did an empty file.
     - high
     - Checks come from a closed set, case aside, and an unknown one is
       refused. Whether a part is built is read from the code (its
       subcommand, method, planted fault, corner, device or kit). A row of a
       part that the code lacks must read "not built yet: PLAN", a built
       accuracy gate can never stand open, and every missing part needs its
       row.
     - Cargo test ``pending::each_listed_row_fails`` with the rows of
       tests/cases/pending/rows_that_fail.txt, each added to the committed
       list, and ``pending::an_empty_list_fails_while_parts_are_missing``.
       Unit tests ``pending::tests``.
   * - 27
     - Header fields could be swapped unseen, because both kits have equal
       rise and fall thresholds and a derate of 1, and no test asserted the
       unequal values of tests/cases/liberty/placeholder_header.lib.
     - medium
     - The case file now has unequal values for every rise and fall pair,
       and its default operating conditions differ from the nominal ones.
     - Unit tests ``liberty::header::tests::case_header_carries_every_field``
       (reader), ``case_header_reads_back_through_the_writer`` (writer) and
       ``cell::nominal::tests::thresholds_from_a_header_keep_each_edge``.
       Each of the four swaps was put in by hand and failed at least one.
   * - 28
     - ``cache::tests::interrupted_write_leaves_no_entry`` wrote a part file
       by hand and never called ``put``, so a ``put`` that wrote straight to
       the entry passed it.
     - medium
     - The test puts a folder at the entry path, so the rename in ``put``
       fails. ``put`` now removes its part file when the write or the
       rename fails, and reading a folder at an entry path is an error.
     - Unit test ``spice::cache::tests::interrupted_write_leaves_no_entry``
       asserts the rename error, no part file and no entry. A ``put`` that
       wrote straight to the entry was put in by hand and failed it.
   * - 29
     - The doubled-length fault was not planted, although the cell decks
       that it needs were built.
     - medium
     - tests/faults/doubled_length.patch doubles the length of the
       n-channel transistor of sky130_fd_sc_hd__inv_1 in the decks that
       ceslope writes. It is a ``[[fault]]`` of signoff/sky130hd.toml with
       ``fails = "arcs"`` and the build ``make sample``, which recompiles
       and simulates only the inv_1 decks because the copied cache holds
       the rest.
     - signoff faults, which caught it on inv_1 A-Y cell_fall (84.13 ps
       written, 66.83 ps simulated, +25.9%). The build simulated 7 decks in
       0.15 CPU minutes, and the faults check took 27 s on 8 cores
       (``signoff run signoff/sky130hd.toml --only faults``). CI prints both
       figures.
   * - 30
     - Tests left folders named ceslope-* in the system temporary folder,
       the README said that decks held the digest of every model file
       (case 25 shows they did not), and it did not say what a fresh machine
       needs.
     - low
     - Tests hold a ``Scratch`` folder that is removed when the test ends.
       The README gives ``make`` and ``make test`` with what each needs.
     - The whole ``make test`` run leaves no ceslope-* folder (counted
       before and after). A failing test keeps its folder and prints it.

Device sweeps
-------------

Three more faults were found while the step 1 sweeps were built, each with a
run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - At the default reltol the DC sweep of an sg13g2 die left the PSP
       currents short of convergence. sg13_lv_pmos 1.12/0.13 um at
       \|Vg\| = 0.6 V and \|Vd\| = 0.05 V gave 4.957229 uA in the die and
       4.958478 uA in a single operating point, 2.5e-4 apart, which is noise
       on a log slope. sky130 agreed to every printed digit.
     - medium
     - The die decks run at ``reltol=1e-5``, which costs about 0.1 CPU s of
       a 0.8 s sky130 die.
     - Cargo test ``devices::die_currents_equal_single_device_operating_points``,
       which now gives equal values to seven digits on both kits.
   * - 32
     - The second simulation at Vg = VDD/2 alone cannot see a PMOS gate
       referred to ground instead of VDD, because both give the same
       \|Vgs\| there. With that fault the test passed.
     - medium
     - The test also runs \|Vg\| = 3 VDD/4.
     - Cargo test ``devices::die_currents_equal_single_device_operating_points``
       fails with the gate source referred to ground, with a gate source of
       the wrong sign, and with a drain source referred to ground, each put
       in by hand.
   * - 33
     - A die deck took only error lines as failures, as plain decks did, so
       a warning such as an index past the end of a vector passed with exit
       0 and the die was cached.
     - medium
     - Die decks fail on any warning outside the kit's allowed list, as loop
       decks do. sky130 dies print none, and sg13g2 dies print only the
       "Model issue on line" warnings of the RF cards.
     - Cargo test ``devices::a_die_with_a_warning_outside_the_kit_list_fails``,
       which fails with the check turned off by hand.
   * - 34
     - The sg13g2 kit allowed every line holding "Model issue on line", and
       a message without the word "warning" was never read. With ``toxo``
       renamed to ``toxx`` on the NMOS card sg13g2_lv_nmos_psp in a copy of
       the kit, ngspice printed ``unrecognized parameter (toxx) - ignored``
       under a model issue line, and the nominal die passed and was cached.
       Its NMOS on-current at Vd = VDD came out 11.8% to 15.1% high at every
       grid size. Truth-table, read-back and charge decks read no warnings
       at all.
     - high
     - The kit allows whole model issue blocks only: a card named
       ``*_psp_rf`` of type pspnqs103va with the one message "Unknown model
       type pspnqs103va - ignored". Every deck fails on any other model
       issue, warning or error, and on a line that says unrecognized,
       unknown or ignored. The allowed list is part of the cache key.
     - Cargo test ``kit_fault::a_renamed_card_parameter_fails_every_deck``
       runs a die, a truth table, an arc deck, a charge deck and a
       read-back deck on the faulty copy. Each fails with nothing cached.
       With the old filter put back by hand, the die passes. Unit tests in
       ``spice::filter`` change the card name, type and message in turn.
   * - 35
     - The test of the die reltol compared the die with single-device
       operating points within 1e-3, which the default reltol also passes
       (a PSP current 2.5e-4 away).
     - medium
     - The bound is 1e-5. With ``reltol=1e-5`` the eight currents agree to
       the nine printed digits.
     - Cargo test ``devices::die_currents_equal_single_device_operating_points``.
       With the options put back to ``itl1=500 itl2=200`` it fails on sky130
       nfet_01v8 1/0.15 at \|Vg\| 1.35 V, \|Vd\| 0.05 V (3.99378741e-5 A
       in the die against 3.99371680e-5 A, 1.8e-5 apart).
   * - 36
     - The pending check read only the words "not built yet: ", so the row
       ``ceslope:heldout  not built yet: and the built part misses 14% at
       B1`` passed. The case file refused its row only for a comma.
     - medium
     - The plan of an unbuilt part is refused when it holds a number with
       %, ps, fF or mV, or the word miss in any form. Five committed rows
       that quoted a bound were reworded.
     - Cargo tests ``pending::tests::unbuilt_plans_hold_no_figure_and_no_miss``,
       ``measured_figures_just_past_the_edge`` and
       ``miss_in_any_form_as_a_whole_word``, and ``pending::each_listed_row_fails``
       on the colon form and one row for each unit.
   * - 37
     - A left-out cell's row was matched by key alone, so a row reading
       ``left out``, or a stale 104% where the build measured 282%, was
       accepted.
     - medium
     - The row must carry the reason of the fresh build, which prints every
       figure to its written precision. A stale row fails and the fresh row
       is printed.
     - Cargo test ``flow::tests::a_listed_row_stands_with_the_fresh_figure``.
   * - 38
     - The floor ratio divided CPU time by ngspice's analysis time, which is
       wall-clock. Load on the core moved it, and it could fall below 1.
     - medium
     - Every deck prints the CPU time of its ngspice process from
       /proc/PID/schedstat at the start and end of its ``.control`` block,
       and the floor is the difference. ngspice runs as the leader of a
       process group so that the deck's commands find it, and a line naming
       another process fails the deck. Six nominal dies of each kit
       (``ceslope devices --kit KIT --nominal`` on one core, three of them
       beside a busy loop on that core) gave 2.2 to 3.0 for sky130 and 1.3
       to 1.4 for sg13g2, with no shift under load.
     - Cargo test ``floor::the_floor_is_cpu_time_beside_a_busy_core`` pins
       an rc deck and a busy thread to one core. ngspice's analysis time
       came out 0.870 s on the wall clock against 0.470 CPU s for the whole
       process, which the old ratio would have read as 0.54, and the floor
       0.434 CPU s. A floor above the process CPU time fails the deck
       (``spice::runner::tests::floor_just_past_the_process_cpu_fails``).
       Cargo test ``spice::control::tests::floor_and_size_are_read`` for
       the parser, and the stage lines of CI.
   * - 39
     - The size limit test had no case just past the largest finger width
       of the sky130 bins.
     - low
     - Cases at 1009.99 um and 1010 um for every sky130 device, at the
       shortest and a long L, and on two fingers.
     - Cargo test ``kit::tests::size_limits_just_past_each_edge``, which
       fails with the width limit taken out of ``check_size``.
   * - 40
     - ``check-pincap`` took its side states from the product's arcs, so a
       state missing from the arcs was missing from both. With only the
       first side state kept in ``TruthTable::arcs``, the library wrote
       mux2i_2 S at 5.70 fF and the old check passed it.
     - medium
     - The check finds its states on its own from the DC truth table: every
       vector of the other inputs under which an output follows the pin.
       On the same library it simulates 6.06 fF at A0=0 A1=1 and fails by
       5.9%.
     - Unit tests in ``check::tests`` on NAND2, a 2:1 mux, XOR2, a pin that
       no output follows and garbled tables. The fault is kept as
       tests/faults/first_side_state.patch.
   * - 41
     - A 50-die run after a 200-die run left dies 51 to 200 in the curve
       folder.
     - medium
     - The curves are written into a fresh folder and renamed over the old
       one.
     - Cargo test ``device::tests::a_shorter_sweep_leaves_exactly_its_own_dies``.
   * - 42
     - SIGTERM to ceslope left its running ngspice alive for about 15 s.
     - low
     - Each ngspice is started with PR_SET_PDEATHSIG, so the kernel kills
       it with ceslope.
     - Cargo test ``command::sigterm_stops_the_ngspice_children``.
   * - 43
     - ``CESLOPE_CACHE=`` put cache entries in the checkout root, and I/O
       errors such as a read-only build folder were printed without their
       path.
     - low
     - An empty variable counts as unset, and every file operation of the
       run path names its path in its error.
     - Cargo tests ``spice::cache::tests::empty_cache_variable_counts_as_unset``,
       ``spice::runner::tests::a_run_folder_that_cannot_be_made_is_named``,
       ``command::check_pincap_names_the_build_path_it_cannot_write`` and
       ``command::a_die_folder_that_cannot_be_made_is_named``.
   * - 44
     - The device stage printed nothing for minutes, and a fully cached cell
       reported its points as simulated.
     - low
     - Progress is shown per die, and cell lines count simulated and cached
       points apart.
     - Cargo tests ``device::progress::tests::plain_lines_about_every_tenth_and_at_the_end``
       and ``cached_points::a_cached_cell_counts_no_simulated_points``.
   * - 45
     - The Liberty was written straight to its final name. A disk-full
       error left a truncated file there with a normal first line, and
       ``ceslope cells --kit sky130 --cells sky130_fd_sc_hd__a21oi_1``
       replaced the five-cell library with a one-cell file of the same name,
       which ``make liberty`` would copy over liberty/.
     - medium
     - The library is written to a temporary file and renamed. A run of
       some cells writes to build/lib/subset/, which ``make liberty`` does
       not copy. A whole-kit library that left a cell out for a pending row
       is still copied, because the committed copy must follow the fresh
       build.
     - Cargo tests ``main::tests::a_failed_write_leaves_the_previous_file``,
       ``main::tests::a_failed_rename_leaves_no_file``,
       ``cli::a_run_of_some_cells_leaves_the_whole_kit_library`` and the
       two ``cli::make_liberty_*`` tests. The disk-full error is injected
       into the write, not made with a small file system.
   * - 46
     - A wrong sg13g2 cell or corner name in the sample file was found only
       after minutes of device sweeps and after the sky130 library was
       rewritten, and the die range error named neither the file nor the
       kit.
     - low
     - Every kit, corner, cell and die count of the sample file or of
       ``--cells`` is checked before the first run, and the errors name the
       file, the kit and the entry.
     - Cargo tests ``cli::a_bad_sample_fails_before_any_run`` (four files in
       tests/cases/sample, each leaving no runs folder),
       ``cli::a_cell_outside_the_kit_fails_before_any_run`` and
       ``cli::a_die_count_out_of_range_names_the_kit``.
   * - 47
     - Most options had no help text, the kit names, the ``--jobs`` default
       and the ``--dies`` range were not shown, there was no ``--version``,
       and the top line promised work not built yet.
     - low
     - Help text on every option, the kit names and the die range in the
       help, ``--version``, and a top line that says what is built.
     - Cargo tests ``cli::help_lists_kits_die_range_and_version`` and
       ``main::tests::every_option_has_help``.

Fourth review of steps 2 and 3
------------------------------

A review of steps 2 and 3 found faults in the statistics, the extract
command, the extraction near the ends of the sweep, the help text and the
pending check, and two device results that the reports left unexplained.
Where a case is a fault of the code, its test failed on the code before the
fix, and the failure is quoted. The hump case of 54 found no fault, because
the search already started from the least positive S, and its test fails on
a patched copy instead.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 48
     - ``statistics`` took any set of dies. A thresholds.csv cut at a line
       boundary inside die 24 of a 50-die run gave exit 0, rewrote the three
       statistics files under a header naming ``--dies 24``, and gave cell
       sizes 230 to 233 samples. Two dies also passed.
     - high
     - The thresholds.csv reader, through which ``devices``, ``extract``
       and ``statistics`` all take their statistics, refuses a mismatch die
       count outside 50 to 200, die numbers that are not 0 to N, and a size,
       Vd and definition that lacks a row on any die (a failure code is a
       row). The error names thresholds.csv and the first missing row, and
       the statistics files of a refused file are removed.
     - Cargo tests ``statistics::die_counts_just_past_each_limit_are_refused``
       (2, 49, 50, 200 and 201 dies),
       ``statistics::a_gap_in_the_die_numbers_is_refused``,
       ``statistics::a_row_missing_on_one_die_is_refused_and_the_first_is_named``
       and ``statistics::a_file_cut_partway_through_a_die_is_refused``. Each
       was accepted before, for instance where "die 24 has no row of cell
       nfet W/L 0.65/0.15 um nf 1 copy 1 at Vd 0.05 V for vth_clw" was due.
   * - 49
     - A cell size whose every high-Vd Vth_sl failed stopped the run with "0
       samples hold both vth_sl(0.4) and gm_max, two are needed", where a
       grid size in that state is a listed miss.
     - medium
     - Such a size is left out of cell-sigma.csv and is a miss with its
       ``ceslope:step3:`` key.
     - Cargo test
       ``statistics::a_cell_size_whose_every_high_vd_vth_sl_failed_is_a_listed_miss``.
   * - 50
     - After ``devices`` and then ``extract --s-th 0.2``, thresholds.csv held
       the 0.2 figures while statistics.csv, pairs.csv and cell-sigma.csv
       held those of 0.4, and step 4 reads cell-sigma.csv.
     - high
     - ``extract`` takes the statistics afresh, and a folder of the nominal
       die alone loses its old ones. cell-sigma.csv states its S_th, its die
       count and the SHA-256 of its thresholds.csv, and the reader of step 4
       refuses another S_th or a digest that does not match the thresholds
       beside it. ``extract`` and ``statistics`` judge the step 3 rows of
       their kit and corner.
     - Cargo tests ``statistics::extract_takes_the_statistics_afresh`` (no
       statistics line was printed before),
       ``statistics::extract_of_the_nominal_die_alone_leaves_no_statistics``
       (statistics.csv was left beside the thresholds of the nominal die),
       ``device::statistics::tests::a_cell_sigma_file_of_another_slope_or_other_thresholds_is_refused``
       and ``statistics::extract_fails_on_a_met_step3_row_of_its_kit``.
   * - 51
     - A size with no sigma left and no failure over the share was written
       "0 of 1 curves failed (0.0%), over the 5% that step 3 allows".
     - low
     - "over the 5%" is written only when the failures exceed it, and a
       size with no sigma left says so.
     - Cargo test
       ``device::statistics::tests::a_miss_says_over_the_share_only_when_the_failures_exceed_it``.
   * - 52
     - A gm peak 1 and 1.5 gate steps inside either end of the sweep, and
       2 steps inside in some cases, was reported as peak-at-edge, which the
       README defines as a peak on the first or last gate point. The slope of
       the quadratic fit is a straight line across an end window, so its
       greatest value falls on the end point.
     - medium
     - The Savitzky-Golay fit is a local cubic over 5 points. A peak one step
       inside an end is found from the bending slope of the end window, and
       a greatest sample on the end point is still peak-at-edge.
     - Synthetic cases ``end_zero_*`` and ``end_vdd_*`` place the peaks of gm
       and of d(sqrt Ids)/dVg on each end and 1, 1.5, 2 and 2.5 steps inside
       it (19 misses before, such as vth_gmmax of end_vdd_1 reported as
       peak-at-edge against 0.400498 V; worst error now 0.0015 mV), and cargo
       test
       ``device::extract::tests::a_peak_one_step_inside_either_end_is_a_value_and_one_on_the_end_is_not``.
   * - 53
     - On a sharp gm peak (gm''/gm of -202 per V^2) gm_max came out 0.28%
       low, past the 0.1% bound of the synthetic check, because the slope of a
       quadratic is off by 17/30 h^2 times the third derivative.
     - medium
     - The cubic fit of case 52, whose slope at a window centre carries no
       such term.
     - Synthetic case ``curved_peak``: -0.2848% before, -0.0003% now.
   * - 54
     - No synthetic case had a subthreshold hump, so a Vth_sl search that
       starts at Vg = 0 passed the synthetic test.
     - medium
     - Synthetic case ``hump``, where a search from Vg = 0 stops in the hump
       820 to 866 mV below Vth_sl. The generator refuses the case when that
       gap is under 0.3 V.
     - Cargo tests ``synthetic::every_definition_lands_on_its_analytic_threshold``
       (with the search started at Vg = 0 in a patched copy, 4 misses such as
       vth_sl(0.4) on hump at 0.05 V, -819.89 mV) and
       ``synthetic::the_hump_case_has_an_early_crossing``.
   * - 55
     - The top-level help said statistics were not built, ``--pending``
       named only left-out cells, ``statistics --kit`` did not list the kits,
       and ``--jobs`` was offered by commands that run no ngspice.
     - low
     - Each help text says what is built and read. ``--jobs`` is an option of
       devices, cells, all and check-pincap only. benchmark runs one deck at a
       time so that its CPU figures stay comparable, and takes no ``--jobs``.
     - Cargo tests ``cli::top_help_says_what_is_built``,
       ``cli::every_kit_option_lists_the_kits``,
       ``cli::pending_option_names_both_kinds_of_row`` and
       ``cli::jobs_only_for_commands_that_run_ngspice``.
   * - 56
     - The pending check passed "not built yet: ... lands 0.12 ns from the
       OpenSTA path" and figures in pF, V and mV um, took a key twice, and
       left a project row under which nothing failed. Two errors of
       ``Code::gather`` named no path.
     - medium
     - Plans are refused on a figure in any unit of time, capacitance or
       voltage, their full names, mV um and /decade forms. A key held twice,
       case aside, is refused with both lines. A run fails on a row of its
       own scope (its kit and corner for step 3 rows, its cells for left-out
       cells) under which it finds no miss, and rows of other kits, corners
       and cells are left alone.
     - Cargo tests ``pending::tests::every_unit_just_past_the_edge``,
       ``pending::each_listed_row_fails`` (17 rows),
       ``pending::tests::a_key_twice_is_refused_naming_both_lines``,
       ``pending::a_key_twice_fails_naming_both_lines``,
       ``pending::tests::an_unreadable_configuration_is_named``,
       ``flow::tests::a_row_of_the_scope_without_a_miss_is_met``,
       ``cli::statistics_fail_on_a_met_step3_row_of_their_kit`` and
       ``cli::a_cells_run_fails_on_a_met_row_of_its_own_cells``.
   * - 57
     - tests/faults/first_side_state.patch was in no ``[[fault]]`` entry.
     - low
     - It is a fault of signoff/sky130hd.toml. The patched copy writes the
       library of mux2i_2 alone and runs ``check-pincap`` on its S pin.
     - ``signoff run signoff/sky130hd.toml --only faults``: the patched copy
       writes 5.6999 fF against 6.0605 fF simulated (-5.95%) and prints "the
       written capacitance of sky130_fd_sc_hd__mux2i_2 S misses the second
       simulation". The clean copy writes 6.0604 fF.
   * - 58
     - The summary left two device results unexplained. On sky130
       pfet_01v8_lvt, Vth_beta spread about a third as much as Vth_sl and
       Vth_gmmax about a fifth, at correlation 1.000, and Vth_sl - Vth_gmmax
       was -35 to +10 mV. On sg13g2, sigma x sqrt(LW) of Vth_sl rose to 4.8 mV
       um at nf 8 against 3.9 mV um on the grid.
     - note
     - The summary prints the slope of each definition on Vth_sl beside its
       correlation (0.33 to 0.63 for Vth_beta and 0.14 to 0.35 for Vth_gmmax
       on pfet_01v8_lvt over 200 dies). The README traces the lvt result to
       the mobility terms of its mobmod 0 cards, and the sg13g2 result to
       the L offset of 2 nm that the kit draws once per instance whatever its
       fingers.
     - Cargo tests
       ``device_causes::low_threshold_pmos_mobility_follows_its_threshold_shift``
       (with ua at zero in a scratch copy of the cards, Vth_sl, Vth_gmmax and
       Vth_beta move 0.96 to 0.99 per mV) and
       ``device_causes::multi_finger_nmos_sigma_holds_the_length_offset``
       (delvto, L, factuo and W parts within -0.1% to +2.7% of the measured
       sigma at every sg13g2 NMOS cell size), and
       ``device::summary::tests::the_correlation_table_gives_the_slope_on_vth_sl_beside_each_correlation``.

Review of the cubic fit
-----------------------

The cubic fit of case 52 changed the method of step 2, so it had one reviewer
who was given the specification, the plan and the change, and who compared
the old and new extraction curve by curve on the nominal die and 200
mismatch dies of each kit, on synthetic cases and on kit curves cut short at
either end. At the 5-point window the reviewer found no fault: over 57,084
curves Vth_sl moved by at most 0.126 mV, the sigma of every threshold by at
most 0.0056 of its standard error and that of ln(gm_max) by 0.20, no failure
code changed, and peaks one step inside an end
came within 0.0024 mV and 0.0013%. The faults are below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 59
     - The fit accepted windows of 5 to 11 points, but at 11 points gm_max of
       the synthetic end_vdd_1 case came out +0.1052%, past its 0.1% bound.
       A wide end window also bends a peak that lies just past the end of
       the sweep back inside it. On sky130 curves cut so that their peak lay
       just past the end (21 dies, 2,520 curves), 225 got a value at 11
       points and 18 at 9 points, and none at 5 or 7. Vth_beta of nfet_01v8
       5/2 um at 1.8 V on die 51, with its peak 0.355 step past the end,
       came out 0.548292 V at 11 points and peak-at-edge at 5.
     - low
     - The fit takes 5 to 7 points. Seven synthetic cases place both peaks
       0.2 to 0.45 step past an end, and must report peak-at-edge.
     - Cargo tests ``device::extract::tests::window_just_past_its_limits``
       and ``synthetic::every_window_width_lands_on_the_analytic_thresholds``,
       which runs the whole synthetic suite at 5 and 7 points. Built with an
       11-point window in a scratch copy, the suite gave 12 misses, such as
       vth_beta on end_vdd_past_0_2 at 0.5 V extracted 0.282116 V where
       peak-at-edge is analytic, and 2 at 9 points. The three cases before
       Vg = 0 report peak-at-edge at every width up to 11, so only the
       cases past VDD guard the limit.
   * - 60
     - The README said that cubic fits of 5 to 11 points agree within
       0.001 mV. At S_th 0.2 an 11-point fit moved Vth_sl of pfet_01v8
       10/8 um at low Vd from 1.119333 to 1.119336 V, and by up to
       0.0036 mV over 200 dies.
     - note
     - The README gives the figures of 5 and 7 points, within 0.001 mV at
       both slopes, with the 11-point figure beside them.
     - ``ceslope extract --s-th 0.2`` on the nominal die of each kit, built
       with each width.
   * - 61
     - Case 11 held the window at 11 points for the quadratic fit, and the
       plan still names a quadratic.
     - note
     - Case 11 now points to cases 52 and 59. The plan belongs to its
       owner, and the README states the method that is built.
     - None.
   * - 62
     - The split rule of the sigma tables does not converge on the
       transition sigma within its round cap, and costs far more than the
       plan counted. On the kit axes sg13g2_inv_1 A-Y rise_transition
       missed the centre at 1.885 ns and 144 fF by 1234% of the split
       bound (2% or 0.1 ps), 8.71 ps interpolated against 6.99 ps. After
       three rounds its grid was 33 x 37 and still missed by 154%, after
       84,096 shifted transients (34.1 CPU minutes). Over the whole sample
       only a21oi_1 A2 (17 x 18) and mux2i_2 S (17 x 18) of the 16 arcs
       passed, the others missed by 119% to 443%, and the sample took
       866,624 shifted transients, some five CPU hours. The transition
       sigma has a valley where the output slew stops depending on the
       threshold, and it crosses both axes.
     - high
     - None yet. The engine, its runs and the LVF writer are built, and
       ``ceslope cells --sigma`` writes the tables of every arc that
       passes. The written libraries carry no sigma tables, and the sigma
       axes go back to review.
     - ``ceslope cells --kit sg13g2 --cells sg13g2_inv_1 --sigma`` and
       the sample with ``--sigma``, whose stage lines give the figures.
   * - 63
     - A shifted run cut at the last crossing of its nominal run failed
       its input level check. On a21oi_1 A1 run 140 read 1.7277044 V on
       the ramp where 1.7277054 V was due, 1 uV past the level bound,
       because ngspice ended the run a few femtoseconds short of its stop.
     - medium
     - Both levels of a ramp cut short are held to 0.1 mV. The side
       inputs keep the 1 uV bound, and the read-back still holds the PWL
       source itself.
     - The derivative test, whose cut loop deck equals two full single
       decks to the printed digits.
   * - 64
     - A shift written as an absolute value moves sky130 pfet_01v8_hvt at
       1/0.15 by 14 mV before the run, because the instance carries
       -14.0 mV of delvto of its own at tt.
     - medium
     - Each shift deck reads the own value of every shifted parameter
       before its first run, and the move of every run is held against
       it within 1e-4 of the shift.
     - ``a_shift_is_relative_to_the_own_value``, which reads -14.0 mV and
       fails the absolute shift.
   * - 65
     - A cut run that kept its stop conditions met them on its very last
       point, and the pause stayed pending. In a nand2_1 A shift deck the
       next run, of the same edge with the other shift, stopped at its
       first point, and its delay and slew measures failed. A cut run
       whose slow ramp crosses its threshold after the output has switched
       (a negative delay) would also end before its input crossing.
     - medium
     - A cut run has no stop condition and ends at its stop, which is the
       later of the input crossing and the last output crossing, plus a
       margin.
     - ``a_cut_run_has_no_stop_condition`` and the unit test of the stop
       with a negative delay.
   * - 66
     - Case 1 carried the current factor as ln(gm_max). The plan's review
       found that model 8% to 14% high on sg13g2 transitions.
     - note
     - One term per kit draw of every group, as the plan now says. At 200
       direct samples off the kit axes it came within -5.1% to +1.7% on
       a21oi_1 B1 and -5.9% to -1.0% on sg13g2_inv_1 A, where the Vth_sl
       term alone is 44% and 61% low on the falling-input delay and
       transition of inv_1.
     - The first look against direct Monte Carlo, which is not a gate,
       and the kit-sigma consistency test (-0.98% to +2.66% at every
       cell size).
   * - 67
     - The relative-shift check refused a correct shift of sg13g2 buf_8
       factuo. The shift of 3.0576534e-3 from its own value 1 is written
       as 1.003058, seven digits, which is 1.1e-4 of the shift away and
       past the check's 1e-4.
     - low
     - The check allows the rounding of the written literal besides its
       share of the shift, and the derivative divides by the move that
       the deck read back.
     - The unit test of the shift check, with that factuo case and one
       1e-6 past it.
   * - 68
     - The sg13g2 six-inverter path deck failed on "doAnalyses: Too many
       iterations without convergence" after each stop condition, though
       every measure was in place. The direct operating point of the chain
       does not converge within itl1 (500, and 5,000 as well), ngspice
       falls back on gmin stepping, and the stale iteration limit is then
       printed when the stop condition pauses the run. A single cell does
       not show it.
     - low
     - Path decks set `noopiter`, so the operating point goes straight to
       gmin stepping and a pause prints "pause requested". The convergence
       line stays an error for every deck.
     - The path decks of both kits in CI, whose warnings fail the deck.
   * - 69
     - The sky130 sample path missed the path bound by a wide margin on
       its rising input, OpenSTA 407.25 ps against 336.12 ps in the deck,
       with a21oi_1 B1 at 149.76 ps against 96.10 ps. The deck held the
       first side state of each stage (A1=0 A2=0), where both parallel
       PMOS conduct, but the written arcs are unconditional and hold the
       slowest side state at each point.
     - high
     - The path deck runs every combination of side states and holds
       OpenSTA to the slowest one on each input edge, which is the state
       that the written arcs model. Every combination is printed, and the
       mismatch samples run the slowest combination of each edge.
     - `ceslope check-paths` in CI, and the unit test of the slowest pick
       with unequal delays in both orders.
   * - 70
     - A SPEF net with a ground capacitor and no resistor is partially
       unannotated in OpenSTA 3.1.0. It kept only the pin capacitance of
       the load (3.75 fF where 5.75 fF was written on an sg13g2_inv_1
       net), and printed no warning.
     - medium
     - The SPEF carries a resistor of zero ohm from the driver pin to each
       load pin, so the whole net is annotated.
     - The six-inverter test, where ceslope's own stage sum, with the wire,
       must equal OpenSTA's delay within 1%, and the test that holds the
       SPEF's wire capacitance to the deck's.
   * - 71
     - The README named neither the netlists that the tables model nor the
       state that each edge starts from, and either guess can read as a
       miss.
     - note
     - The README states both.
     - None, a change to the documents alone.
   * - 72
     - mux2i_2 S->Y was one non_unate group, so OpenSTA timed a falling
       S with the delay of a rising S, 14% over on a timed path.
     - high
     - One timing group per sense.
     - The select path of ``ceslope check-paths``.

Not built yet
-------------

Built so far are the crate, the kit files, the deck templates, the ngspice
runner and cache with its model file resolver, the step 1 device sweeps, the
step 2 extraction with its synthetic curves, the step 3 mismatch statistics
with their hand check and plots, the cell deck engine, the pending check, the rawfile and .measure parsers, the
Liberty header reader, the Liberty writer and the Yosys mapping check
(``ceslope check-yosys``). Nominal NLDM tables, pin
capacitance and area exist for all eight cells of the two kits at the typical
corner. The timed paths of both kits run in OpenSTA against a transistor
path deck, with the deck's spread over 400 mismatch samples. The signoff
configurations, signoff/pending and .ci/run are in place.

The following parts are not built yet, and each stands on the pending list
until it is:

- sensitivity sigma tables in the written libraries (case 62), and the
  direct Monte Carlo LVF tables
- the held-out check, including the rules of cases 13 to 16
- OpenSTA's POCV path sigma, ceslope's first-order path sigma and the
  single-stage POCV path on the written libraries, which all read sigma
  tables (the single-stage comparison runs in a test on a library of
  sg13g2_inv_1 written with sigma for it)
- the planted faults other than doubled-length
