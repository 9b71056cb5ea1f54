# ceslope

ceslope characterises standard cells and MOSFETs of the sky130A and ihp-sg13g2 kits with ngspice. It extracts threshold voltage by the constant-slope definition of "A new definition of threshold voltage by constant slope for analysis of statistical variations of MOSFETs" (Tanaka, Suzuki and Yamasaki), measures its spread on the kits' own mismatch models, and writes NLDM and LVF Liberty that OpenSTA, Yosys and signoff read.

This release runs the Id-Vg sweeps of every device flavour of both kits, on a nominal die and on mismatch dies, extracts the five threshold definitions of the paper's Table 1 from every curve, reports their mismatch spread with CSV files and plots, and writes the nominal NLDM library of every cell of both kits at the typical corner. OpenSTA times the paths of both kits (three on sky130, two on sg13g2) from those libraries within 3% of transistor path decks of the same netlists, and Yosys maps a small design onto each of them. The sensitivity sigma of step 4 is built as an engine that `ceslope cells --sigma` runs, and it agrees with direct Monte Carlo at the two points where it was compared, but its tables are not in the written libraries yet, because their refinement does not fit a run (see "Sensitivity sigma" below). The LVF tables stand on the pending list (signoff/pending) with the rest of what is open.

## Running

The main job is one command. `make` builds ceslope and runs `ceslope all`, which sweeps the devices of both kits on the nominal die and 200 mismatch dies, and writes the nominal library of both kits at their typical corners (sky130 tt_025C_1v80, sg13g2 typ_1p20V_25C). It writes these files under build/:

| path | contents |
|---|---|
| build/lib/sky130hd_tt_025C_1v80_sensitivity.lib | sky130 library |
| build/lib/sg13g2_typ_1p20V_25C_sensitivity.lib | sg13g2 library |
| build/lib/subset/ | library of a run of some cells of a kit, under the kit's file name |
| build/devices/KIT/CORNER/die-NNNN.csv | Id-Vg curves of one die, die-0000.csv being the nominal die |
| build/devices/KIT/CORNER/thresholds.csv | the five threshold definitions and gm_max of every curve of every die, or the reason for a failure |
| build/devices/KIT/CORNER/statistics.csv | mean, sigma, its standard error and sigma x sqrt(LW) of every size, Vd and definition over the mismatch dies |
| build/devices/KIT/CORNER/pairs.csv | offset of Vth_sl from every other definition at the same Vd, their correlation, and the slope of each definition on Vth_sl |
| build/devices/KIT/CORNER/cell-sigma.csv | sigma of Vth_sl at high Vd and of ln(gm_max), and their correlation, at every transistor size of the cells, with the S_th, die count and SHA-256 of the thresholds.csv that they come from |
| build/sigma/SIGNOFF_CORNER.csv, .md | with `--sigma`, the sensitivity sigma and its Vth_sl term alone at every arc, side state, edge and sigma grid point, and its summary |
| build/runs/ | one folder per simulated deck, with deck.sp, .spiceinit, the ngspice log and any rawfile |
| build/cache/ | the output of every finished run, named by the SHA-256 of its deck, or $CESLOPE_CACHE where that is set and not empty |

The libraries hold these cells:

| kit | cell library | cells |
|---|---|---|
| sky130 | sky130_fd_sc_hd | a21oi_1, mux2i_2, nand3_4, inv_1, nand2_1 |
| sg13g2 | sg13g2_stdcell | nor2_2, buf_8, inv_1 |

Every cell has delay and transition tables, pin capacitance and area. The tables and pin capacitances are characterised from the kits' SPICE netlists of the cells, which hold no layout wiring and, on sky130, no junction areas. They meet the specification's plain-netlist bound, and they leave out the parasitics of the laid-out cells, which are slower. In the clean-clone CI run on 6 cores, signoff's reference check put the median error of the delay and slew tables against the kit's own tables at 10.89% on sky130 and 5.57% on sg13g2, against the bound of 25%. No power tables are written. The `_sensitivity` in the file name is the method that will add the LVF sigma tables in step 4 of the specification. Until step 4 lands these files hold the nominal tables alone.

A user of the models takes liberty/, which holds the committed copies that signoff compares with a fresh build. build/lib/ holds the files of the last run on this machine, for checking a change before it is committed. A library is written to a temporary file beside its final name and then renamed, so a failed write leaves the previous file. `make sample liberty` rebuilds the sample of .ci/sample.toml and copies build/lib/*.lib over liberty/. The first line of each file names the command that wrote it.

One kit's devices, or some cells, can be run alone:

```
target/release/ceslope devices --kit sg13g2 --dies 50
target/release/ceslope extract --kit sg13g2 --s-th 0.2
target/release/ceslope statistics --kit sg13g2
target/release/ceslope cells --kit sky130 --cells sky130_fd_sc_hd__a21oi_1
target/release/ceslope cells --kit sg13g2 --cells sg13g2_inv_1 --sigma
```

`--sigma` adds the four sensitivity sigma tables to every arc whose sigma table passes its split rule, and writes BUILD/sigma/SIGNOFF_CORNER.csv with the sigma and its Vth_sl term alone at every arc, side state, edge and sigma grid point, and a short summary of it in BUILD/sigma/SIGNOFF_CORNER.md (under subset/ for some cells). It reads step 3's cell-size statistics from the last `devices` run of the kit in BUILD/devices and fails, naming the command to run, when they are missing.

`ceslope extract` extracts the die files that the last `devices` run left in build/devices/KIT/CORNER afresh, without running ngspice, for instance at the other slope of the paper, and takes their statistics afresh as `devices` does. A folder that holds the nominal die alone gets no statistics files, and any that an earlier run left there are removed. `ceslope statistics` takes the statistics of the thresholds.csv there afresh (every kit at its typical corner without `--kit`), and with `--summary FILE` writes the Markdown summary that reports/devices.md holds.

A library of some of the kit's cells goes to build/lib/subset/, and ceslope prints its path, so it never replaces the library of the whole kit. `make liberty` copies only build/lib/*.lib. A library that left a cell out for a pending row is copied like any other, because the committed copy must follow the fresh build.

Every kit, corner and cell name of a sample file or of `--cells`, and every die count, is checked against the kit files before the first run, and an error names the sample file, the kit and the entry. `ceslope devices --help` lists the kits and the die range. Only the commands that run ngspice in parallel take `--jobs` (devices, cells, all and check-paths default to the core count, check-pincap to 2). The benchmark runs its decks one at a time so that their CPU times can be compared, and takes no `--jobs`.

The tests are another command, `make test`. They run ngspice on both kits, so they need the same machine as the main job.

On a fresh machine both commands need:

- a Rust toolchain with cargo (edition 2024, Rust 1.88 or later as Cargo.toml states), and the crates of Cargo.lock, which cargo fetches on the first build
- ngspice 45 on PATH, built with OSDI support for the sg13g2 PSP models
- `PDK_ROOT` set to the folder that holds sky130A and ihp-sg13g2
- make
- python3 with sympy 1.14.0 and mpmath 1.3.0 (CI installs both from PyPI), for scripts/synthetic.py, which writes the synthetic curves of tests/cases/synthetic
- matplotlib 3.11.2 for python3 (CI installs it from PyPI with numpy), for scripts/plots.py, which draws the plots of the device statistics

CI runs `.ci/run`, which builds, runs `make test`, generates the synthetic curves afresh and compares them with the committed ones, prints the error of every synthetic extraction, compares the committed size plans in reports/ with the kit files, sweeps the dies and writes the models for the fixed sample in .ci/sample.toml, compares the fresh mismatch summary and cell-size sigma files with those in reports/, prints the hand check of the device sigma, draws the plots, runs signoff on both configurations, times the paths of both kits in OpenSTA against their path decks and runs 400 mismatch samples of each path deck, maps synth/small.v with Yosys onto every library that the run wrote and every committed one and times each with OpenSTA, checks two pin capacitances against a second simulation, runs the deck benchmark, and prints the pending list with the figures of each stage. It also needs signoff, OpenSTA (sta) and Yosys. At the end it prints the CPU minutes of simulation in the sample and the path checks against the budget of 80, and its wall time against the limit of 60 minutes on 2 cores. A clean-clone run pinned to 2 cores (`taskset -c 0,1 bash .ci/run`, so `nproc` gives 2) took 17 minutes, with 15.43 CPU minutes of simulation, while a second clean-clone run used the other six cores of the machine.

## Method

Every number comes from ngspice runs of decks that ceslope fills from the templates in templates/. The kit files in kits/ name the model sections, supplies, device flavours with their size limits, and cells. Paths go through $PDK_ROOT.

- The sky130 deck keeps the tt section's own .param lines and its FET includes, read from sky130.lib.spice. The sg13g2 deck loads psp103.osdi and the mos_tt section of cornerMOSlv.lib.
- Each run has its own folder, runs `ngspice -b` on one thread, and is cached under the SHA-256 of its deck and .spiceinit. The deck's first comment lines hold the ngspice version and the SHA-256 of every file that ngspice reads for the models, including the OSDI library. A failed run is reported with its deck path and error lines, and is never cached.
- The model files are found as ngspice 45 finds them. Every line that starts with `.inc` includes a file, which is looked up in the run folder, then in ngspice's sourcepath, then beside the file that includes it. `.lib FILE SECTION` reads the whole library file with its includes, and follows further `.lib` references only inside the chosen section, looked up beside the library's real path with links resolved. An include that cannot be found, a section with no `.endl`, or a .spiceinit line other than `set` or `osdi` stops the run before ngspice starts.
- The function of a cell comes from a DC truth table of the kit netlist. The side states of an arc are the input vectors under which the output follows the input, and each one is simulated.
- The input is a straight ramp whose time between the slew thresholds of the kit header equals the index slew. Each run starts from the DC operating point of the input vector before its edge. Units, thresholds and operating conditions are read from the kit's Liberty header and written back by value.
- The delay tables hold the slowest side state at each point. The transition tables hold the largest transition over the side states.
- A pin whose side states drive the output in both senses, such as S of sky130_fd_sc_hd__mux2i_2, gets one timing group per sense, positive_unate and negative_unate, each holding its own side states. A single non_unate group would apply its cell_rise to both edges of the pin, so a timer would time a falling S with the delay of a rising one. Its pin capacitance is still the largest over every side state.
- The grid starts from the kit's own index axes. The centre of every interval is simulated, and where the bilinear lookup misses it by more than 80% of the specification's bound (5% or 2 ps), the interval is split along the axis that its edge midpoints show to be at fault. At most three rounds are run. A cell whose table still misses a centre by more than the bound after the last round is left out of the written library, ceslope prints the pending row that it needs (`NAME:liberty:CELL/CORNER/present` with the measured error), and the run fails unless signoff/pending holds that row with that error.
- Area comes from the cell's LEF.

### Device sweeps

A die is one deck that holds every device of a kit, like one die of a test chip, so the models are read once. Each device has its own zero-volt ammeter in the drain, and a nested DC sweep steps Vg from 0 to VDD in 5 mV steps at Vd = 50 mV and Vd = VDD. The PMOS gates and drains are driven by voltage-controlled sources referred to VDD, so |Vgs| and |Vds| follow the NMOS sweep and every current is written as a positive |Ids|.

Die 0 is the nominal die and loads the nominal section. Die k loads the mismatch section (sky130 tt_mm with its own .param lines, sg13g2 mos_tt_mismatch) with `.option seed=` the kit's seed base plus k, and ngspice draws the mismatch of every instance on its own. `ceslope devices --kit KIT` runs the nominal die and 200 mismatch dies (`--dies` takes 50 to 200, `--nominal` runs die 0 alone). The decks run at `reltol=1e-5`, because at the default the sweep left the sg13g2 PSP currents 2.5e-4 away from a single operating point.

The die holds two kinds of device:

| kind | sizes | copies |
|---|---|---|
| grid | the size plan of each device in the kit file, at least five W x L sizes spanning a decade in sqrt(WL) | 1 |
| cell | every distinct (device, W, L, finger count) of the kit's cells, read from the kit netlist | 10 |

Every size is checked against the kit's limits before any deck is written, and a size outside them is an error that names it. sky130 sizes must lie in a model bin (lmin <= L < lmax, and the same for the finger width), and sg13g2 sizes within the valid range that cornerMOSlv.lib states (L from 0.13 to 10 um, finger W from 0.15 to 10 um), because its PSP cards hold no bins. sky130_fd_pr__pfet_01v8_hvt keeps L at 1 um or less and reaches its decade through W, because from L = 2 um the peak of d(sqrt Ids)/dVg at high Vd lies at the end of the sweep, or so near its level there that mismatch can move it to the edge. The cell sizes keep the finger count of the netlist (sg13g2 ng) and take W, L and fingers alone, so the kit's subcircuits compute the junction areas. The plans are in reports/size-plan-sky130.md and reports/size-plan-sg13g2.md, written by `make reports`, and CI fails when they differ from the kit files.

The curves of a run are written into a fresh folder beside build/devices/KIT/CORNER and renamed over it, so the folder holds exactly the dies of the last run. While the dies run, ceslope shows a bar on a terminal, and elsewhere prints a line at about every tenth of the dies. If ceslope is stopped by a signal, the kernel kills its running ngspice processes.

The rawfile of each die is parsed before the run is cached, and a die fails with its deck path, and is not cached, when the file is truncated, an ammeter vector or sweep point is missing, a device's on-current at high Vd is not positive, or ngspice prints a warning outside the kit's allowed list (see "Warnings" below). The curves of each die go to build/devices/KIT/CORNER/die-NNNN.csv (die-0000.csv is the nominal die), one row per device and Vd with the current at every gate point. ceslope prints the devices per die, the dies simulated and cached, and the CPU seconds per simulated die. Each die deck also prints its own CPU time after the netlist is read and its program size, so its stage line gives the ratio of all its CPU time to that floor. The rest is reading and expanding the netlist, which is why a sky130 die, with its large model files, runs at 2.2 to 3.0 times its floor and an sg13g2 die at 1.3 to 1.4 (six nominal dies of `ceslope devices --kit KIT --nominal` on one core of one machine, three of them beside a busy loop on the same core).

### Threshold extraction

Every curve of every die is extracted as soon as its dies are written, and the figures go to build/devices/KIT/CORNER/thresholds.csv, one row per curve and definition. The definitions are those of Table 1 of the constant-slope paper, each at the Vd where the table allows it:

| definition | Vd | value |
|---|---|---|
| vth_sl(0.4) | low and high | Vg where S = dVg/d(log10 Ids) rises through S_th = 0.4 V/decade (`--s-th 0.2` for the other slope) |
| vth_cw | low and high | Vg where Ids first rises through 1e-7 A per um of W |
| vth_clw | low and high | Vg where Ids first rises through 1e-7 A x W/L |
| vth_gmmax | low | intercept at Ids = 0 of the tangent at the peak of gm |
| gm_max | low | that peak gm in A/V, the current-factor figure of the curve |
| vth_beta | high | intercept at sqrt(Ids) = 0 of the tangent at the peak of d(sqrt Ids)/dVg |

W is the instance's whole width over all its fingers. gm_max is kept at low Vd only, because at high Vd the peak of gm lies at the end of the sweep for most sky130 sizes.

- Derivatives come from a Savitzky-Golay local cubic fit over 5 points (25 mV), refitted at every point and taken from the first or last window near the ends of the sweep. The fit is a cubic rather than a quadratic for two reasons. The slope of a quadratic is a straight line across an end window, so a peak of gm or of d(sqrt Ids)/dVg one or two steps inside an end came out on the end point. At a window centre its slope is off by 17/30 h^2 times the third derivative, which put gm_max 0.28% low on the sharp peak of the curved_peak case below.
- Cubic fits over 5 and 7 points gave every threshold of the nominal dies within 0.001 mV of each other at S_th 0.4 and 0.2, one count of the 1 uV resolution of thresholds.csv, and gm_max within 0.00006% (`ceslope extract --s-th 0.4` and `--s-th 0.2` on the nominal die of each kit, built with each width). An 11-point fit moved Vth_sl(0.2) by up to 0.003 mV (sky130 pfet_01v8 10/8 um at low Vd, 1.119333 against 1.119336 V). The solver noise thus lies far below the bias of the quadratic fit, which moved Vth_sl by 0.09 and 0.22 mV at 5 and 7 points against 3.
- The code refuses a window narrower than 5 or wider than 7 points. A wider end window bends the fitted slope near the end, so a peak that lies a fraction of a step past the end of the sweep comes back inside it, and a curve that still rises to its last point gets a value in place of peak-at-edge. The end_vdd_past cases below, with their peaks 0.2 to 0.45 step past VDD, gave 11 such values at 11 points and 2 at 9 points, and none at 5 or 7. At 11 points gm_max of the end_vdd_1 case also misses its bound, at +0.1052%, against -0.0016%, -0.0069% and +0.0193% at 5, 7 and 9 points (`cargo test --release --test synthetic`, built with each width). Design review case 59 gives the same result on sky130 curves cut short of their peak. The earlier limit of 11 points came from the quadratic fit, whose 17-point window moved Vth_sl by 1.5 mV on the 5 mV grid, and does not carry over to the cubic.
- Vth_sl starts from the least positive S, the steepest point of log10 Ids, and takes the first upward crossing of S_th after it. A leakage floor that falls at low Vg gives a negative S there, and as S comes down from very large values it passes S_th downwards, so a search that starts from the least S can stop at that false crossing. The sky130 pfet_01v8_hvt at 1.0/0.15 um does this below 0.1 V at high Vd. A subthreshold hump, as in Figure 2(b) of the constant-slope paper, takes S below S_th and back up through it before the main rise, so a search from Vg = 0 would stop at the hump.
- A crossing is bracketed between two samples and solved with Brent's method on the cubic through the four samples around it: the smoothed 1/S for Vth_sl, and the raw log10 Ids for the constant-current forms.
- A peak is the greatest smoothed sample, refined by the parabola through it and its two neighbours. The current at the refined peak comes from the cubic of the raw samples. A greatest sample on the first or last gate point is a peak-at-edge failure. One step inside an end the sample and both neighbours come from the cubic of the end window, which can bend, so a peak there is found.

A curve that gives no value for a definition gets a failure code in the file instead, never a number:

| failure | cause |
|---|---|
| never-reaches-s-th | S never falls to S_th, or does not rise back through it before the end of the sweep |
| no-crossing | the current does not rise through the constant-current target within the sweep |
| peak-at-edge | the greatest smoothed gm or d(sqrt Ids)/dVg lies on the first or last gate point |
| current-not-positive | a current that a logarithm or square root needs is zero or negative |

ceslope prints the figures and failures of each kit and corner, then one line per device and Vd with the failures of each definition over all its sizes, copies and dies. On the nominal die and 200 mismatch dies of each kit (`ceslope devices --kit KIT`, then `ceslope extract --kit KIT --s-th 0.2`), no curve failed any definition at either slope.

The extraction is checked on closed-form curves. scripts/synthetic.py writes curves of an EKV-like model with mobility degradation, sampled on the deck's 5 mV grid, into tests/cases/synthetic/, with every threshold of every case solved analytically by sympy to 1e-9 V in thresholds.csv beside them. The cases are an NMOS-like and a PMOS-like curve, a curve with a falling leakage floor, a square-law curve whose gm and d(sqrt Ids)/dVg keep rising to the end of the sweep, a curve whose S stays below 0.4 V/decade, a curve whose Vth_sl lies inside the last 5 mV step, a curve with a sharp gm peak (gm''/gm = -202 per V^2), a curve with a subthreshold hump where a search for Vth_sl from Vg = 0 lands 820 to 866 mV low, and a truncated file that must be refused. Ten more curves on a 0.5 V sweep place the peaks of gm at low Vd and of d(sqrt Ids)/dVg at high Vd on the first or last gate point, which must report peak-at-edge, or 1, 1.5, 2 and 2.5 steps inside it. No case places a peak less than one step inside an end, because the greatest sample there can fall on either point. Seven curves place both peaks past an end, so the sampled derivative keeps rising to its end point and must report peak-at-edge. Six of them hold a broad peak that rises steeply and falls slowly (n = 1 and theta 0.4 /V), 0.2, 0.3 and 0.45 step before Vg = 0 and past VDD. The seventh holds a flatter gm peak (theta 0.1 /V) 0.2 step past the end of a 0.3 V sweep. At 11 points the cases past VDD give a value for every peak definition but Vth_beta of the flatter one, and at 9 points the flatter one gives a value for vth_gmmax and gm_max. The cases before Vg = 0 report peak-at-edge at every width up to 11, because there the steep side of the peak lies outside the sweep. `cargo test --release --test synthetic -- --nocapture` prints every figure against its analytic value and the worst error of each definition, and fails when a threshold is more than 1 mV off, gm_max more than 0.1%, or a failure is not the analytic one. It runs the whole suite again at every window width that the code accepts, so a wider limit cannot pass untested.

### Mismatch statistics

The statistics are taken as soon as the thresholds of a run with mismatch dies are written, over the mismatch dies alone. Die 0 gives only the nominal column. `devices`, `extract` and `statistics` all take them from thresholds.csv as written, so they depend on that file alone. A sample of a grid size is one die and a sample of a cell size one copy on one die, so 200 dies give 200 samples of every grid size and 2,000 of every cell size. The files are:

| file | one row per | columns |
|---|---|---|
| statistics.csv | size, Vd and definition | samples, failures, nominal, mean, sigma (N - 1), its standard error sigma / sqrt(2 (N - 1)), sqrt(LW), sigma x sqrt(LW) |
| pairs.csv | size, Vd and definition other than Vth_sl | samples, mean and sigma of Vth_sl minus that definition, correlation coefficient with Vth_sl, least-squares slope of that definition on Vth_sl |
| cell-sigma.csv | transistor size of the cells, with its fingers | samples, sigma of Vth_sl at high Vd and of ln(gm_max) at low Vd, their standard errors, their correlation |

gm_max enters as ln(gm_max), so its sigma is the relative spread. Pairs are taken over the samples where both figures were extracted. The slope tells how far a definition moves per volt of Vth_sl, which a correlation near 1 does not. Values are in V, and the first line of each file names the command that writes it afresh.

The thresholds.csv must hold dies 0 to N with no gap, N from 50 to 200 as `devices` takes, and every die must hold a row (a value or a failure code) for each size, copy, Vd and definition that any die holds. Otherwise the statistics fail with an error that names thresholds.csv and the first missing die or row, and the three statistics files are removed, so a file cut short or pieced together never passes for a smaller run.

cell-sigma.csv states its source in three comment lines before the header:

| line | value |
|---|---|
| `# s_th = 0.4` | S_th of Vth_sl in V/decade |
| `# mismatch_dies = 200` | mismatch dies of the thresholds |
| `# thresholds_sha256 = HEX` | SHA-256 of the bytes of the thresholds.csv that the file was taken from |

The reader that the sensitivity step will use takes the S_th that it needs and the path of the thresholds.csv, and refuses a file of another S_th, a die count outside 50 to 200, or a digest that differs from that of the thresholds, naming the file and both values.

A size whose failed curves exceed 5% of its curves, or that has no sigma left, is a miss. ceslope prints it, and the run fails unless signoff/pending holds its row, keyed `ceslope:step3:KIT/CORNER/KIND/DEVICE/WxL/nfN/VdV/DEFINITION` with the measured count as its reason (for instance "11 of 200 curves failed (5.5%), over the 5% that step 3 allows"). The reason says "over the 5%" only when the failures exceed it, and ends in "and no sigma is left" when fewer than two values remain. A cell size where fewer than two samples hold both Vth_sl at high Vd and gm_max is left out of cell-sigma.csv, and its Vth_sl or gm_max row stands as the miss. No size of either kit has a failed curve today.

reports/devices.md summarises both kits, and reports/cell-sigma-KIT.csv holds the cell-size file of each kit at its typical corner, which the sensitivity step reads. `make reports` writes them from 200 dies of each kit, and CI fails when a fresh run differs from them. From that run:

- sky130 draws one value per instance, delvto, and Vth_sl correlates with every other definition at 0.997 or better. Vth_sl and Vth_beta spread less than both constant-current forms at 20 of 30 grid sizes, the ranking of the paper's Figure 8, though by 0.2 to 4.2% only. pfet_01v8_lvt stands apart, with Vth_beta spreading about a third as much as Vth_sl (3.6 against 10.3 mV um at 10/8 um) and Vth_sl - Vth_gmmax at low Vd between -35 and +10 mV. Over its grid sizes Vth_beta moves 0.33 to 0.63 mV per mV of Vth_sl and Vth_gmmax 0.14 to 0.35, at correlations of 0.997 or better, so a correlation of 1.000 does not make the two definitions interchangeable. On this card delvto moves the mobility as well as the threshold, as "Two device results" below shows.
- sg13g2 also draws the current factor and the absolute W and L offsets. The ranking holds at 6 of 12 grid sizes, by 0.6% at most. At the smallest size (0.15/0.13 um) the constant-current forms spread least, by up to 15% on sg13_lv_pmos.
- Vth_sl - Vth_gmmax at low Vd is 0.14 to 0.17 V on both kits outside pfet_01v8_lvt, and Vth_sl - Vth_beta at high Vd is 0.31 to 0.35 V. The constant-slope paper reports 0.21 to 0.22 V and 0.33 to 0.34 V for its 65 nm devices, which we print as context and not as limits.

The hand check holds sigma(Vth_sl) x sqrt(LW) at high Vd on the longest and widest size of each flavour to within 20% of the coefficient of the kit's own mismatch expression, read from the model files. That is sw_mm_vth0 on sky130, times the geometry factor of the delvto expression of nfet_01v8, where the mismatch term sits inside swx_vth, and the delvto_mm parameter of each sg13g2 flavour. The test runs 20 dies that hold ten copies of those sizes alone, 200 samples a flavour, through the same die, extraction and statistics code. `cargo test --release --test mismatch -- --nocapture` prints the arithmetic, and all seven flavours lie within 10% (sky130 -8.7% to +5.5%, sg13g2 +8.0% and +9.7%). A variance written as a sigma, or sigma x LW in place of sigma x sqrt(LW), misses the bound by a factor of 2 or more at these sizes.

#### Two device results

Two results of the summary come from the kits' model cards, not from the decks or the extraction. `cargo test --release --locked --test device_causes -- --nocapture` traces both. It runs die decks of the sizes concerned, shifts the drawn parameters of single instances with `alter` before the sweep, reads every shifted value back after it, and extracts the thresholds with the project's own code. The sigma figures below are those of the 200-die run in reports/devices.md and reports/cell-sigma-sg13g2.csv. The test runs six decks, about 3 CPU s with an empty cache.

**sky130 pfet_01v8_lvt.** The kit draws a single value on this device, added to delvto of its BSIM4 card, and the card's own vth moves exactly one for one with it. Every card of the device uses mobmod 0, whose mobility degradation takes its field from Vgsteff + 2 Vth (the mobility model of the BSIM4 user's manual), and the cards of the six grid sizes hold ua of -2.88e-9 to -3.01e-9 (with the length and width terms of their bins). A delvto that raises |Vth| therefore raises the mobility too, and in strong inversion this gives back much of the shift. The table gives each definition's move per mV of the card's own |vth|, from delvto shifted by 10 mV both ways at every grid size from 0.42/0.35 to 10/8 um. The second column comes from a scratch copy of the cards with ua, ua1 and their length, width and area terms at zero. pfet_01v8 at the same sizes is shown for comparison.

| definition | Vd | pfet_01v8_lvt | pfet_01v8_lvt, ua at zero | pfet_01v8 |
|---|---|---|---|---|
| Vth_sl | low | 0.979 to 0.986 | 0.981 to 0.988 | 0.969 to 0.995 |
| Vth_cW | low | 0.625 to 0.900 | 1.033 to 1.503, none at 10/8 um | 0.970 to 1.046 |
| Vth_cLW | low | 0.851 to 0.872 | 1.063 to 1.092 | 0.967 to 1.014 |
| Vth_gmmax | low | 0.142 to 0.343 | 0.964 to 0.983 | 0.929 to 0.989 |
| Vth_sl | high | 0.935 to 0.978 | 0.974 to 0.982 | 0.947 to 0.991 |
| Vth_cW | high | 0.831 to 0.921 | 1.020 to 1.138 | 0.968 to 1.018 |
| Vth_cLW | high | 0.897 to 0.905 | 1.026 to 1.049 | 0.969 to 1.012 |
| Vth_beta | high | 0.312 to 0.603 | 0.981 to 0.984 | 0.944 to 0.991 |

The short sizes keep the most. Vth_beta moves 0.50 and 0.60 at 0.42/0.35 and 1/0.35 um and 0.31 to 0.42 from L = 1 um on, and Vth_gmmax 0.28 and 0.34 against 0.14 to 0.23.

Because delvto is the only draw, the ratio of two spreads over the mismatch dies is the ratio of two of these slopes, and so is the regression slope of a definition on Vth_sl. Vth_beta over Vth_sl at high Vd comes out 0.330 to 0.624 from the slopes and lies within 0.5% of the ratio of the 200-die sigmas at every size. The sigma of Vth_sl - Vth_gmmax over that of Vth_sl - Vth_beta lies within 0.3%. The test fails at 3%.

With ua at zero, Vth_sl, Vth_gmmax and Vth_beta follow the shift as those of pfet_01v8 do, and the nominal offsets come back to 0.162 to 0.170 V (Vth_sl - Vth_gmmax, low Vd) and 0.341 to 0.347 V (Vth_sl - Vth_beta, high Vd). The other flavours of both kits lie at 0.142 to 0.174 V and 0.307 to 0.348 V in the summary, and the kit's lvt cards at -0.035 to +0.010 V and 0.225 to 0.300 V. Note that the modified card is no model of the device. It carries 4.3 to 7.2 times less current at |Vg| = VDD, its constant-current forms then move more than one per mV, and at 10/8 um its current at low Vd never reaches the Vth_cW level.

The pfet_01v8 cards also use mobmod 0 and hold a negative ua at these sizes (-2.1e-9 to -4.0e-10 with the size terms), yet every figure of that device moves 0.93 to 1.05 per mV. We have not traced which other terms of the lvt cards make the difference.

**sg13g2 multi-finger NMOS.** The kit draws four values on each instance: delvto and factuo, whose sigmas scale with 1/sqrt(LW) (3.9 mV um and 0.5% um), and absolute W and L offsets of 4 nm and 2 nm, which do not. An instance of ng fingers takes one draw of each, so the L part of the sigma does not shrink with fingers or area. Vth_sl of sg13_lv_nmos at L = 0.13 um moves -1.62 mV per nm of L at high Vd (-1.80 at low Vd) at 1, 2, 3 and 8 fingers alike, and L set in the netlist gives the same slope as L set with `alter`. At 2/1 um it moves -0.03 mV per nm. The parts of the sigma of Vth_sl at high Vd are each draw's sigma times the slope of Vth_sl to it, from shifts of one sigma both ways.

| W/L (um) | fingers | delvto (mV) | L (mV) | factuo (mV) | W (mV) | sum in quadrature (mV) | measured over 200 dies (mV) | standard error (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.74/0.13 | 1 | 12.574 | 3.237 | 0.168 | 0.066 | 12.985 | 12.716 | 0.201 |
| 1.48/0.13 | 2 | 8.891 | 3.237 | 0.119 | 0.033 | 9.463 | 9.218 | 0.146 |
| 2.22/0.13 | 3 | 7.260 | 3.237 | 0.097 | 0.022 | 7.949 | 7.955 | 0.126 |
| 5.92/0.13 | 8 | 4.446 | 3.237 | 0.059 | 0.008 | 5.499 | 5.478 | 0.087 |
| 2/1 | 1 | 2.758 | 0.058 | 0.009 | 0.020 | 2.758 | | |

The sums lie within -0.1% to +2.7% of the measured sigma, and the test fails outside 5%, the bound of step 4. Without the L part the nf 8 size (sg13g2_buf_8) would have 4.45 mV, 3.90 mV um, which is 18.8% below the measured 5.48 mV. With it, the sum is 4.83 mV um against the 4.81 mV um measured. The consistency check of step 4, which is not built yet, will make the same sum at every cell size.

### Mismatch plots

scripts/plots.py draws the mismatch plots of one kit and corner from thresholds.csv and statistics.csv in its folder, as Section 3 of the constant-slope paper shows them (Figures 4, 5, 7 and 8):

```
python3 scripts/plots.py devices build/devices/sky130/tt_025C_1v80 build/plots
```

`make plots` draws both kits at their typical corners into build/plots/, and CI does the same after its device run.

The kit in the titles and file names is the name of the folder above the corner folder. Three files are written:

| file | contents |
|---|---|
| KIT-sigma.png | sigma(Vth) x sqrt(LW) against sqrt(LW) per device, at high Vd for vth_sl, vth_cw, vth_clw and vth_beta and at low Vd with vth_gmmax in place of vth_beta, grid sizes joined and cell sizes as open markers, error bars of sigma_error x sqrt(LW) |
| KIT-offsets.png | Vth_sl against Vth_gmmax at low Vd and against Vth_beta at high Vd, one point per grid curve of a mismatch die, coloured by size, with the line of the mean offset |
| KIT-cumulative.png | cumulative probability on a normal axis of each definition minus its own mean, at the smallest and largest grid size of each device by sqrt(LW) |

The paper's 65 nm offsets (0.21 to 0.22 V and 0.33 to 0.34 V) are printed on the offset plot for context and are not limits. Die 0 is left out of every plot. Failed values are skipped, and the script prints for each file the samples used and the failures skipped, the mean offset of each device and Vd, and a note for each statistics row with fewer than 2 samples, which is left out.

Both files are read whole and checked before matplotlib is imported, so a missing matplotlib gives its own message. The script exits with status 1 and one line on stderr naming the file, and the line where there is one, when the folder or a file is missing, a header differs, a row has the wrong field count, a number does not parse or is not finite, a kind, definition, failure code or drain voltage is not one of those allowed, both or neither of value and failure are set, a row repeats, the two files disagree on high Vd, S_th or devices, or a plot would be empty. tests/cases/plots holds a good case, the minimal case, and one variant of the minimal case for each of these faults.

### Cell decks

A cell deck holds one copy of the cell, so the models and the netlist are read once, and its `.control` block runs every point of one arc and side state as a transient of its own. Each run is written out with literal values and sets, with `alter`, the load capacitor and the PWL source of every input (side inputs get a constant PWL). A run can also set instance parameters of the cell's transistors, such as delvto. A run ends once its input ramp is over and its output is halfway from the last slew threshold to the rail (`stop when`), and its plot is destroyed once its results are printed.

Each run prints its measures, the least and greatest voltage of every input and the read-back of every value it set. The parser compares them with what the run asked for, and a mismatch, a missing or failed measure, or a warning outside the kit's allowed list fails the whole deck.

### Warnings

Every deck, whether a die, a truth table, a cell loop, a read-back or a charge deck, fails on an error line, a warning, or a line that says a parameter or model type is unknown or ignored, unless the kit's allowed list covers it. A parameter that a model card does not know is dropped with only such a message and exit status 0. With `toxo` of the sg13g2 NMOS card renamed in a copy of the kit, a nominal die that only failed on lines with the word "warning" passed, and its NMOS on-current at Vd = VDD came out 11.8% to 15.1% high at every grid size.

The list holds whole model issue blocks: the "Model issue on line" line, the card's `.model` line and its message. sg13g2 allows only a card named `*_psp_rf` of type pspnqs103va with the single message "Unknown model type pspnqs103va - ignored", which ngspice prints once for each RF card of each transistor because the decks do not load that model. sky130 allows nothing. The list is part of the cache key, so a stricter list judges cached decks again.

`ceslope` prints, for each stage, the decks, the transients, the CPU minutes, the CPU seconds per transient, the ratio of CPU time to the floor, and the peak memory of an ngspice process. The floor is the CPU time that ngspice spends after it has read the netlist, in the deck's `.control` block. ngspice reports its analysis time from the wall clock, which load on the core stretches, so every deck prints its own CPU time from /proc/PID/schedstat at the start and end of its `.control` block instead. ceslope starts each ngspice as the leader of a process group, so the commands that the deck runs find it as their group, and the parser refuses a line that names another process. `ceslope benchmark` runs one nand3_4 arc point in decks of 1, 50 and 250 runs and prints how the CPU time of a run changes with the length of its deck.

### Pin capacitance

Pin capacitance is charge over swing at the second slew point and the least load of the kit grid, at every side state under which an output follows the pin. The library gets the largest rise, fall and mean capacitance over the states. The ramp source current is integrated in the circuit, onto a capacitor driven by a behavioural source, and the run lasts 20 ms because an internal node that an edge leaves floating can take microseconds to milliseconds to reach its DC level through subthreshold current. The DC current of each steady state is taken off, and the charge is read at the first of the doubling read times where it has settled to 1e-5 of itself and the output lies within 0.1% of the supply from its rail. So rise and fall capacitance are those between two steady states, and they agree. Note that this includes charge that arrives long after the edge: on sg13g2_nor2_2 A the rising charge over the first 2 ns is 2% below the settled value.

`ceslope check-pincap` reads one pin's capacitance back from a written file and compares it, within 0.5%, with a second simulation at every side state of the pin. That deck runs one edge through an ammeter, writes a rawfile, and reads the charge at the end of a fixed 50 ms window, with the leakage of each state taken from the first and last points of the same run. CI checks sg13g2_nor2_2 A and sky130_fd_sc_hd__mux2i_2 S.

### Yosys mapping

`ceslope check-yosys --liberty FILE` maps synth/small.v onto a Liberty file with Yosys and times the mapped netlist with OpenSTA. `--liberty` can be repeated or take a comma list. The design is a 4-bit adder with carry in and out beside four 2:1 multiplexers on one select, with no constant and no flip-flop, because the libraries hold no tie cell and no flip-flop.

- synth/map.tcl runs `synth -top small -flatten` and maps with ABC's classic script (`abc -liberty FILE -script +strash;map`), because the default script fails on a library of a few cells. The netlist is written with `write_verilog -noattr -noexpr`, so a gate that ABC left unmapped shows up as a `$` cell and not as an expression.
- sta/mapped.tcl reads the same file and the netlist into OpenSTA, links `small`, drives every input from a virtual clock of 10 ns with a transition of 0.05 ns, loads every output with 2 fF, and reports the worst path in ns.
- Each file has its own run folder, BUILD/yosys/STEM, with the mapped netlist, both logs and the TMPDIR of both tools. Yosys otherwise keeps a cache of converted libraries in /tmp, which every run on the machine shares. Two files of one stem are refused in one call and are mapped with two `--build` folders.

A file passes with a line that gives its cell count per type and the arrival time of the worst path. It fails, with one line that names it and the cause, when:

- yosys or sta is not on PATH, or exits with other than 0
- the file is missing, does not parse with ceslope's own Liberty reader, or holds no cell
- a line of the mapped netlist is not understood, or the netlist holds a cell that the file lacks, a Yosys internal cell, an assign of anything but a plain net, or no cell at all
- OpenSTA prints a line with a warning or an error, or its report has no data arrival time line that parses as a positive figure

On the committed files:

| library | cells | worst arrival |
|---|---|---|
| sky130hd_tt_025C_1v80_sensitivity.lib | 66 (a21oi_1 1, inv_1 17, nand2_1 48) | 0.591 ns |
| sg13g2_typ_1p20V_25C_sensitivity.lib | 82 (inv_1 34, nor2_2 48) | 0.737 ns |

ABC refuses a library of one cell class ("Library with only 1 cell classes cannot be used"), so a file of sky130_fd_sc_hd__a21oi_1 alone fails. Yosys writes the module as `\small`, because small is a Verilog keyword (a charge strength), and OpenSTA links it as small. `cargo test --release --test yosys -- --nocapture` runs these cases and looks the first stage of the sg13g2 worst path up by hand in the library's cell_rise table, which agrees with OpenSTA to the 0.0001 ns of the report.

### Timed paths

Each kit file names a chain of six inv_1 and a chain through every cell of the kit's sample, each stage as a cell and the input that the path enters:

| kit | sample path | input slew | wire on every driven net | load on the last output |
|---|---|---|---|---|
| sky130 | inv_1 A, a21oi_1 B1, mux2i_2 A0, nand3_4 A, nand2_1 A | 100 ps | 2 fF | 5 fF |
| sg13g2 | inv_1 A, nor2_2 A, buf_8 A | 80 ps | 1 fF | 5 fF |

The sky130 file names a third path, select, in which an inv_1 drives S of sky130_fd_sc_hd__mux2i_2. Its Y follows S at A0=1 A1=0 and inverts at A0=0 A1=1, so the path times the select input under both senses.

`ceslope check-paths --kit KIT --liberty FILE` writes the paths of the kit as structural Verilog, with each side input tied to a level that lets the edge through (from the cell's truth table), and the wire capacitance of every net that a stage drives as SPEF. OpenSTA reads the library, the netlist and the SPEF (sta/paths.tcl) and reports both input edges of each path. The same chains run in a path deck (templates/path.sp) of the kit netlists that the library was characterised from. Its input ramp has the full-swing time of the library's slew at the first input, every net is loaded by the transistors of the next stage and by the same wire capacitor, and the last output carries the load as well. The SPEF is read back before OpenSTA runs, and a net whose capacitance differs from the deck's fails. Each SPEF net carries a resistor of zero ohm from the driver to the load pin, because OpenSTA 3.1.0 drops the capacitance of a net that no resistor connects, with no warning (design review case 70).

The written arcs are unconditional and hold the slowest side state at each point. The path deck therefore runs every combination of side states (six on the sky130 sample path, two on select, one on the others), and OpenSTA is held to the slowest combination of its tie class on each input edge. With the first side state alone, the sky130 sample path came out 21% over on its rising input (design review case 69).

OpenSTA takes the sense of a stage from the constants on its side inputs, so one netlist times a stage such as mux2i_2 S under one sense only. The combinations of a path are therefore grouped into tie classes, each holding the combinations that invert at the same stages. OpenSTA runs once for each class, on a netlist tied to the first combination of the class and on the same SPEF, and the Verilog, script and log of run N go to tie-N of the run folder. A path of unate stages has one class. A path with fewer classes than another path of the kit repeats its last class in the later runs, where its reports are parsed and checked but not compared again. The select path has two classes, and its comparison lines name the side levels of their class.

A path fails when OpenSTA's delay lies more than 10% from the deck's on any edge and tie class, and the command then exits with an error that lists every miss. Each comparison prints both delays, the error, each stage's delay and slew on both sides, and the deck's delay under every combination of the class. OpenSTA's delay must also equal, within 1%, ceslope's own sum of the stage delays that it interpolates from the same library at each stage's slew and load, the load being the next pin's capacitance for the edge that reaches it plus the wire. Each stage is read from the timing group of its input whose timing_sense fits the stage's inversion under the tied combination (negative_unate where it inverts, positive_unate where it follows, non_unate for either), and exactly one group must fit. The sum therefore reads mux2i_2 S written as one non_unate group or as a positive_unate and a negative_unate group. On the committed libraries (`ceslope check-paths --kit KIT --liberty liberty/FILE --samples 400`):

| kit | path | edge | OpenSTA | path deck | error |
|---|---|---|---|---|---|
| sky130 | inv6 | rise | 301.03 ps | 303.57 ps | -0.84% |
| sky130 | inv6 | fall | 308.77 ps | 312.99 ps | -1.35% |
| sky130 | sample | rise | 407.25 ps | 396.76 ps | +2.64% |
| sky130 | sample | fall | 413.64 ps | 410.38 ps | +0.79% |
| sky130 | select (A0=1 A1=0) | rise | 185.96 ps | 182.70 ps | +1.78% |
| sky130 | select (A0=1 A1=0) | fall | 282.43 ps | 281.22 ps | +0.43% |
| sky130 | select (A0=0 A1=1) | rise | 198.46 ps | 194.18 ps | +2.20% |
| sky130 | select (A0=0 A1=1) | fall | 183.81 ps | 184.90 ps | -0.59% |
| sg13g2 | inv6 | rise | 211.55 ps | 210.26 ps | +0.61% |
| sg13g2 | inv6 | fall | 213.53 ps | 213.26 ps | +0.13% |
| sg13g2 | sample | rise | 194.06 ps | 190.63 ps | +1.80% |
| sg13g2 | sample | fall | 164.35 ps | 162.05 ps | +1.42% |

The own stage sum lies within 0.001% of OpenSTA on every path, edge and tie class.

The select path checks both timing groups of mux2i_2 S on a path. Its class at A0=1 A1=0 takes the positive_unate group and its class at A0=0 A1=1 the negative_unate group.

With `--samples N` the path deck runs N mismatch samples at the slowest combinations, one deck per sample holding every path of the kit and both edges, with the kit's mismatch section and the seed of sample k that the direct Monte Carlo of a cell takes. The spread of each path delay is printed with the standard error of its sigma. CI runs 400:

| kit | path | edge | mean | sigma |
|---|---|---|---|---|
| sky130 | inv6 | rise | 303.52 ps | 4.966 +- 0.176 ps |
| sky130 | inv6 | fall | 313.68 ps | 4.446 +- 0.157 ps |
| sky130 | sample | rise | 397.10 ps | 6.673 +- 0.236 ps |
| sky130 | sample | fall | 410.35 ps | 4.553 +- 0.161 ps |
| sky130 | select | rise | 194.27 ps | 3.665 +- 0.130 ps |
| sky130 | select | fall | 281.48 ps | 4.523 +- 0.160 ps |
| sg13g2 | inv6 | rise | 210.18 ps | 2.762 +- 0.098 ps |
| sg13g2 | inv6 | fall | 213.19 ps | 2.423 +- 0.086 ps |
| sg13g2 | sample | rise | 190.70 ps | 2.453 +- 0.087 ps |
| sg13g2 | sample | fall | 161.97 ps | 1.930 +- 0.068 ps |

In a clean-clone CI run on 6 cores the 400 samples took 5.77 CPU minutes on sky130 (0.43 CPU s per transient, 2.15 times the floor), whose sample decks hold all three paths, and 2.04 on sg13g2 (0.15 CPU s, 2.13 times), 7.81 in all against the plan's 3 to 10 minutes for the two kits together. The whole CI run spent 15.69 CPU minutes in the simulation of the sample and the path checks, against the budget of 80. OpenSTA's POCV path sigma, ceslope's first-order path sigma from the sigma tables and the single-stage POCV check all read sigma tables, which the written libraries do not carry yet, so they stand on the pending list as ceslope:path-sigma.

Path decks set `noopiter`, because the operating point of the sg13g2 inverter chain does not converge directly and ngspice then reports the stale iteration limit as a convergence failure when a stop condition pauses the run (design review case 68).

`cargo test --release --test paths -- --nocapture` runs the checks of the paths:

- The six-inverter chain of both kits, summed from ceslope's own reading of the written tables, gives OpenSTA's delay within 1% (within 0.0002%).
- The stage delays of the deck add up to its path delay, so a stage measured on the wrong edge shows.
- The SPEF and the deck carry the same wire on every net. A net left out of the SPEF fails ceslope's own check, and a garbled capacitance fails both that check and OpenSTA's read.
- An OpenSTA report without its arrival line, with a garbled arrival, without a stage row, with a stage on the wrong edge, without its end marker or without a path fails.
- The select path is timed from two netlists, one tied to A0=1 A1=0 and one to A0=0 A1=1, and select_2/Y takes opposite edges in the two reports. The report of the first class read as the second fails on that row.
- A library at another supply fails before OpenSTA runs.
- The path deck's sigma on the sg13g2 sample path, at 100 samples, agrees within 30% with a first-order sum over 100 direct samples of each stage alone, at its own slew and load and with seeds apart from the path deck's. Each stage adds its delay spread and its output slew spread, carried into later stages through the slopes of the written tables. The sum came out 15.5% low on the rising input and 2.1% low on the falling one.
- OpenSTA applies the written sigma tables as ceslope reads them. sg13g2_inv_1 is written with sensitivity sigma on a 2 x 2 grid around 80 ps and 5 fF and timed alone in OpenSTA's POCV mode (`sta::set_pocv_mode normal` before read_liberty, `sta::set_pocv_quantile 3`, sta/pocv.tcl) at 80.8 ps and 5.05 fF, off the grid in both axes. Its arrival equals the nominal delay plus three sigmas from ceslope's own interpolation of the table within 1% (+0.001% and -0.000%). With the sigma of the other output edge the same comparison misses by 2.2% and 2.1%.

### Sensitivity sigma

The sensitivity sigma of a delay or an output slew comes from central differences of shifted transients, one pair for every mismatch draw of every transistor group, at every point and side state.

- **Draws.** Each device of a kit file lists the instance parameters that the kit's mismatch section draws on it, with the .param of its coefficient and the form of its sigma. sky130 draws delvto alone, with sigma sw_mm_vth0 / sqrt(l w mult) times the geometry factors of the delvto expression where the term sits inside swx_vth. sg13g2 draws delvto and factuo with coefficient / sqrt(m l w 1e12), and W and L offsets of 4 nm and 2 nm on every instance. The loader holds the list against every card line of the device's mismatch subcircuit, so a draw that the list lacks or names wrongly fails.
- **Relative shifts.** A shift moves a parameter of the inner model card by one sigma of that instance's draw from the instance's own value. The deck reads every shifted parameter before its first run and again after each run, and ceslope holds the move against the own value. sky130 pfet_01v8_hvt at W/L 1/0.15 carries -14 mV of delvto at tt, so a shift written as an absolute value would move it by 14 mV, and fails.
- **Groups.** Transistors with the same gate, bulk, device, size and pair of source and drain nodes, in either order, are one group of k members, shifted together. Each member draws its own mismatch, so the group's variance is divided by k. An sg13g2 instance with ng fingers is one member. The groups of every cell are printed.
- **Model.** With g_p the derivative of the figure with respect to draw p of a group, h_p = dVth_sl/dp at high Vd from device runs with the same shifts at the group's size, a = g_delvto / h_delvto and r_p = g_p - a h_p, the group adds (a^2 s_v^2 + the sum over the other draws of (r_p^2 + 2 a r_p h_p) sigma_p^2) / k, where s_v is step 3's sigma of Vth_sl at that size. On sky130 this is the Vth_sl term alone. The Vth_sl term alone is kept beside the total in BUILD/sigma.
- **Runs.** One deck holds up to 48 points of one arc, side state, group and draw, both input edges and both shifts. A shifted run ends at the last threshold crossing of its nominal run (the output's last slew threshold, or the input's own threshold where a slow ramp crosses it after the output has switched) plus a tenth of the time from the start of the ramp and 5 ps, instead of waiting for its ramp to end. It has no stop condition, because a run that met its conditions on its very last point left the pause pending, and the next run of the same edge stopped at its first point. Both levels of a ramp cut short are held to 0.1 mV, because ngspice can end a run a few femtoseconds short of its stop.
- **Tables.** The table entry of an arc is the largest sigma over its side states. Each arc has a sigma grid of its own, which starts from the kit's index axes. The centre of every interval is run, and an interval is split where bilinear interpolation misses the sensitivity sigma there by more than 2% or 0.1 ps, a fifth of the held-out bound, for at most the three rounds of the nominal tables. An arc whose sigma still misses after the last round gets no sigma tables, keeps its NLDM tables, and needs its row (`ceslope:lvf:sensitivity/CELL/CORNER/ARC` with its measured error). The tables are written with `sigma_type : early_and_late` in the header's time unit, on lu_table_templates of their own.

The checks of the method, with their figures:

| check | run | result |
|---|---|---|
| threshold sigma that the draws predict, sqrt(sum h_p^2 sigma_p^2), against step 3's measured sigma at every cell size (2,000 copies) | `cargo test --release --test kit_sigma -- --nocapture` | -0.98% to +2.66% on both kits, bound 5%. A sigma without its square root misses at every size, and on nfet_01v8 one without its geometry factor misses by 66% |
| the engine's derivative for one group against two single-run decks with its delvto set by hand to its own value plus and minus the shift (a21oi_1 B1, A1=0 A2=0) | `cargo test --release --test sensitivity a_derivative -- --nocapture` | equal to the printed digits, bound 1% |
| the four table entries of one point worked out by hand from the printed g_p, h_p and sigmas, against the entries written and read back by name (sg13g2_nor2_2 A with four draws and their cross terms, sky130 nand3_4 A with groups of four) | `cargo test --release --test sensitivity hand_calculation -- --nocapture` | within 0.05%, bound 0.1%. A variance written as sigma is 100% off, flipped cross terms 6.7% to 14.3%, and no division by k 100% |
| first look against 200 direct Monte Carlo samples with the kit's mismatch models at one point off the kit axes, every side state and edge, not a gate | `cargo test --release --test first_look first_look_ -- --nocapture` | a21oi_1 B1 at 87.8 ps and 4.37 fF within -5.1% to +1.7% (1.2 standard errors at most), sg13g2_inv_1 A at 251.7 ps and 51.9 fF within -5.9% to -1.0%. There the Vth_sl term alone is 44% and 61% low on the falling-input delay and transition of sg13g2_inv_1 |

The tables do not fit a run. The transition sigma has a valley where the output slew stops depending on the threshold, which runs across the slew and load axes, and the split rule keeps splitting along it. The whole sample with `--sigma` (sky130 in one run, then nand2_1 and sg13g2 again after the fixes of design review cases 65 and 67, all with `CESLOPE_CACHE`) took 866,624 shifted transients, and only 2 of its 16 arcs passed the split rule after three rounds. That run took mux2i_2 S as one arc of both senses, before it was written as two timing groups:

| cell | shifted transients | sigma grids after three rounds | worst centre, share of the split bound |
|---|---|---|---|
| a21oi_1 | 190,752 | A1 30 x 26, A2 17 x 18, B1 29 x 29 | 147%, 92.7% (passes), 332% |
| mux2i_2 | 279,760 | A0 26 x 24, A1 26 x 23, S 17 x 18 | 119%, 140%, 99.0% (passes) |
| nand3_4 | 63,504 | A 22 x 23, B 17 x 21, C 15 x 19 | 119%, 120%, 122% |
| inv_1 | 17,072 | A 30 x 32 | 443% |
| nand2_1 | 51,536 (18.7 CPU minutes) | A 28 x 31, B 22 x 26 | 247%, 219% |
| sg13g2_nor2_2 | 163,264 | A 24 x 20, B 26 x 25 | 128%, 136% |
| sg13g2_buf_8 | 16,640 | A 11 x 11 | 130% |
| sg13g2_inv_1 | 84,096 (34.1 CPU minutes) | A 33 x 37 | 154% |

At the 0.020 to 0.025 CPU s per transient that the nand2_1 and sg13g2 stages printed, that is some five CPU hours, where the plan counted 23 to 37 minutes and the CI budget is 80. The sigma axes therefore go back to review, and the written libraries carry no sigma tables until then (design review case 62).

## Tools

| tool | use |
|---|---|
| Rust (cargo) | builds ceslope |
| ngspice 45 | every simulation |
| signoff | sign-off of the written Liberty (OpenSTA and Yosys reading, logic, arcs, kit reference) |
| OpenSTA (sta), Yosys | called by signoff, and by `ceslope check-paths` and `ceslope check-yosys` |
| make | build and test entry points |
| python3, sympy | synthetic Id-Vg curves and their analytic thresholds |
| python3, matplotlib | plots of the device statistics |

Only a run of `signoff run signoff/NAME.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list with its reason.

## Open items and planted faults

`ceslope pending` prints signoff/pending and judges it against the code. A key is `NAME:CHECK` or `NAME:CHECK:ITEM`, and the check must come from a closed set, case aside:

| NAME | checks |
|---|---|
| a signoff configuration (sky130hd, sg13g2) | lock, logic, liberty, arcs, reference, spec, rebuilt, goals, faults |
| ceslope | step1, step2, step3, histograms, lvf, heldout, paths, path-sigma, yosys, fault, corner, hv, pelgrom, pocv, asap7, ci-budget |

Whether a part of ceslope is built is read from the code, not from the row. A step or gate is built when ceslope has its subcommand (step1 is `devices`, step3 `statistics`, and the held-out histograms come with `check-heldout`), an LVF item when its method writes sigma tables, a fault when a signoff configuration plants it, a corner when its kit has a corner of that process, hv when the sg13g2 kit has sg13_hv_nmos, and asap7 when there is an asap7 kit. The check fails on any of these:

- a key outside the set, or an lvf, fault or corner row whose item is not one of the specification's (an lvf item may name an arc that a built method leaves out, as `sensitivity/CELL/CORNER/ARC`)
- a key that an earlier row holds, case aside, because a run matches its rows case aside (the message names both lines)
- a signoff arcs or reference row, because a missed delay, slew or median is never an open item
- a row of a built accuracy gate (heldout, paths)
- a row of a part that the code lacks whose reason is not "not built yet: PLAN", or a row of a built part that still says it is not built
- a plan that holds a measured figure or the word "miss" in any form (miss, misses, missed, missing)
- a part that the code lacks with no row, so an empty list fails while anything is missing

A measured figure is a number followed by a unit, case aside, with or without a space ("14%", "0.5ps", "3.9 mV"). The units are:

| quantity | units |
|---|---|
| share | %, percent |
| time | s, ms, us, µs, ns, ps, fs |
| capacitance | F, uF, µF, nF, pF, fF |
| voltage | V, mV, uV, µV |
| Pelgrom coefficient and slope | any of these followed by um or µm ("3.9 mV um", "3.9mVum", "2 %um"), or by /decade or /dec ("85 mV/decade") |

Micro may be written as u, as the micro sign (µ) or as the Greek mu (μ). The names in full (volts, picoseconds, millivolt, femtofarads) count as well. Digits inside a word (sg13g2, 1v95, slow_1p08V_125C) and a unit that runs on into a longer word (4 Vth, 3 pFmax, 2 nsamples) do not count, and "miss" counts only as a whole word (mismatch and dismissed pass). A bound or kit parameter would read as a figure too, so plans name it in words ("at the specification's held-out bound", "at the kit's lower supply"). Only the plan after "not built yet:" is read for figures, never the key, so a step 3 key that holds its drain voltage (1.8V) is no figure.

A cell left out of the library and a step 3 miss need more than their key. The run that finds them compares each row's reason with the fresh one, word for word with whitespace aside, so every figure must match as printed (the share to 1%, times to 0.01 ps). A missing row and a stale one (such as "left out", or a share of 104% where the build measured 282%) both fail the run, which prints the fresh row for each.

A ci-budget row holds the figures of a CI run that goes past its budget (80 CPU minutes of simulation, 60 minutes on 2 cores), and is never a plan, so it can stand beside built parts.

A row under which nothing fails must be removed, as signoff asks of its own keys. Each run judges the rows of its own scope, case aside:

| command | rows judged |
|---|---|
| cells, all | `NAME:liberty:CELL/CORNER/present` of every cell characterised, at its corner, and with `--sigma` also `ceslope:lvf:sensitivity/CELL/CORNER/ARC` |
| devices with mismatch dies, statistics, all | `ceslope:step3:KIT/CORNER/...` of every kit and corner whose statistics were taken |

A row of the scope that has no fresh miss fails the run, which prints it with its line under "met, remove". Rows of other kits, corners and cells are left alone, so a run of one kit never flags the rows of the other, and a run of some cells never flags the rows of the rest. A nominal device run takes no statistics and judges no step 3 row.

The faults that the specification plants are `[[fault]]` entries of the signoff configurations. signoff applies each patch of tests/faults/ to a copy of the project, runs its build, and needs the named check to fail. The doubled-length fault doubles the length of the n-channel transistor of sky130_fd_sc_hd__inv_1 in the decks that ceslope writes. Its build is `make sample`, which recompiles ceslope and simulates only the inv_1 decks, because the copied cache holds the rest. signoff arcs catches it on inv_1 A-Y cell_fall.

The natural-log fault takes the natural log of the drain current in place of log10 where S is computed, so S comes out 2.3 times too small. Both configurations plant it. Its command runs the synthetic test, which prints a line starting with "synthetic miss: vth_sl(0.4) on nmos" and an error of over 100 mV, so signoff sees it fail on the value.

The first-side-state fault is the project's own, and tests check-pincap. It keeps only the first side state of each input and output, so the library takes the pin capacitance of sky130_fd_sc_hd__mux2i_2 S from A0=1 A1=0 (5.70 fF) and never simulates A0=0 A1=1 (6.06 fF). It is planted in sky130hd, because that kit holds the cell. Its build recompiles ceslope, and its command writes the library of mux2i_2 alone with `ceslope cells` and runs `ceslope check-pincap` on pin S of that library. check-pincap finds both states from the truth table, so the written value misses the larger one by 5.9% against a bound of 0.5%, and the command fails with "the written capacitance of sky130_fd_sc_hd__mux2i_2 S misses the second simulation". signoff runs the same command on a clean copy, where it passes.
