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
     - Step 1 size plan and the step 2 synthetic failure case. Not built
       yet, so both stand on the pending list.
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
     - Cargo test ``kit::tests::size_limits_just_past_each_edge`` tries a
       size just past each limit.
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
     - Step 4. Yosys mapping of every written file. The direct Monte Carlo
       Liberty is not built yet and stands on the pending list.
   * - 10
     - The step 3 hand check fails for sg13g2 on a short wide device. At
       W = 10 um and L = 0.13 um the absolute dl term gives about 5.4 mV um
       against the 3.9 mV um of the kit, 38% apart.
     - medium
     - The hand check runs on the longest and widest device of each flavour.
     - Step 3 hand check. Not built yet, so it stands on the pending list.
   * - 11
     - A Savitzky-Golay window of 17 points moved Vth_sl by 1.5 mV on a 5 mV
       grid, against 0.61 mV at 11 points.
     - medium
     - The window is at most 11 points.
     - Step 2 synthetic curves, each within 1 mV. Not built yet, so they
       stand on the pending list.
   * - 12
     - On sky130 pfet_01v8_hvt 1.0/0.15 um at high Vd the drain current falls
       from 3.3 pA at Vg = 0 to 2.9 pA at 0.1 V before it rises. S is
       negative there, and a search from the least S found a false crossing
       at 0.11 V instead of about 1.10 V.
     - high
     - Vth_sl takes the first upward crossing after the least positive S. A
       synthetic case with a falling leakage floor must give its analytic
       Vth_sl.
     - Step 2 synthetic curves, including the falling leakage floor. Not
       built yet, so they stand on the pending list.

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

Changes made while building
---------------------------

Two changes to the plan came from runs of the first issue. They were not part
of either reading of the plan.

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

Not built yet
-------------

The first issue contains the crate, the kit files, the deck templates, the
ngspice runner and cache, the rawfile and .measure parsers, the Liberty
header reader and the Liberty writer. Nominal NLDM tables, pin capacitance
and area exist for all eight cells of the two kits at the typical corner.
The signoff configurations, signoff/pending and .ci/run are in place.

The following parts are not built yet, and each stands on the pending list
until it is:

- step 1 Id-Vg sweeps
- step 2 extraction and its synthetic curves
- step 3 mismatch statistics and the hand check
- sensitivity sigma and direct Monte Carlo LVF tables
- the held-out check, including the rules of cases 13 to 16
- timed paths and POCV
- Yosys mapping
- the planted faults
