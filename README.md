# ceslope

ceslope characterises standard cells and MOSFETs of the sky130A and ihp-sg13g2 kits with ngspice. It extracts threshold voltage by the constant-slope definition of "A new definition of threshold voltage by constant slope for analysis of statistical variations of MOSFETs" (Tanaka, Suzuki and Yamasaki), measures its spread on the kits' own mismatch models, and writes NLDM and LVF Liberty that OpenSTA, Yosys and signoff read.

This release writes the nominal NLDM library of every cell of both kits at the typical corner. The threshold extraction, the mismatch statistics and the LVF sigma tables are not built yet, and stand on the pending list (signoff/pending) with the rest of what is open.

## Running

The main job builds both kits at their typical corners (sky130 tt_025C_1v80, sg13g2 typ_1p20V_25C):

```
make build
target/release/ceslope all
```

Fresh Liberty goes to build/lib/, with the run folders and the cache under build/. One cell or kit can be built alone:

```
target/release/ceslope cells --kit sky130 --cells sky130_fd_sc_hd__a21oi_1
```

The committed copies in liberty/ are refreshed with `make sample liberty`. The first line of each file names the command that wrote it.

The tests run with:

```
make test
```

CI runs `.ci/run`, which builds, runs `make test`, writes the models for the fixed sample in .ci/sample.toml, runs signoff on both configurations, checks one pin capacitance against a second simulation, and prints the pending list with the ngspice run count and CPU minutes of each stage.

## Method

Every number comes from ngspice runs of decks that ceslope fills from the templates in templates/. The kit files in kits/ name the model sections, supplies, device flavours with their size limits, and cells. Paths go through $PDK_ROOT.

- The sky130 deck keeps the tt section's own .param lines and its FET includes, read from sky130.lib.spice. The sg13g2 deck loads psp103.osdi and the mos_tt section of cornerMOSlv.lib.
- Each run has its own folder, runs `ngspice -b` on one thread, and is cached under the SHA-256 of its deck and .spiceinit. The deck's first comment lines hold the ngspice version and the SHA-256 of every model file it loads. A failed run is reported with its deck path and error lines, and is never cached.
- The function of a cell comes from a DC truth table of the kit netlist. The side states of an arc are the input vectors under which the output follows the input, and each one is simulated.
- The input is a straight ramp whose time between the slew thresholds of the kit header equals the index slew. Units, thresholds and operating conditions are read from the kit's Liberty header and written back by value.
- The delay tables hold the slowest side state at each point. The transition tables hold the largest transition over the side states.
- The grid starts from the kit's own index axes. The centre of every interval is simulated, and where the bilinear lookup misses it by more than 80% of the specification's bound (5% or 2 ps), the interval is split along the axis that its edge midpoints show to be at fault. At most three rounds are run.
- Pin capacitance is charge over swing, at the second slew point and the least load of the kit grid, with the other inputs at the pin's first side state. CI compares one pin (sg13g2_nor2_2 A) read back from the written file with a second simulation that integrates an ammeter current, within 0.5%. Area comes from the cell's LEF.

## Tools

| tool | use |
|---|---|
| Rust (cargo) | builds ceslope |
| ngspice 45 | every simulation |
| signoff | sign-off of the written Liberty (OpenSTA and Yosys reading, logic, arcs, kit reference) |
| OpenSTA (sta), Yosys | called by signoff |
| make | build and test entry points |

Only a run of `signoff run signoff/NAME.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list with its reason.
