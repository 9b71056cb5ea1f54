CARGO ?= cargo
CESLOPE = target/release/ceslope
JOBS ?= $(shell nproc)
BUILD = build
LIBERTY = liberty

.PHONY: all build test sample liberty reports plots signoff full

all: build
	$(CESLOPE) all --build $(BUILD) --jobs $(JOBS)

build:
	$(CARGO) build --release --locked

# Several tests count the decks they simulate, so they run without a shared cache.
test:
	env -u CESLOPE_CACHE $(CARGO) test --release --locked -- --test-threads=$(JOBS)

sample: build
	$(CESLOPE) all --sample .ci/sample.toml --build $(BUILD) --jobs $(JOBS)

# Copies the fresh whole-kit libraries over the committed ones; the first line of each names
# its command. Libraries of some cells of a kit stay in lib/subset/.
liberty:
	cp $(BUILD)/lib/*.lib $(LIBERTY)/

# The size plans are printed from the kit files, with their command as the first line. The
# mismatch summary and the cell-size sigma files come from 200 dies of each kit at its typical
# corner, which the run cache makes cheap after make sample.
reports: build
	$(CESLOPE) devices --kit sky130 --plan > reports/size-plan-sky130.md
	$(CESLOPE) devices --kit sg13g2 --plan > reports/size-plan-sg13g2.md
	$(CESLOPE) devices --kit sky130 --dies 200 --build $(BUILD) --jobs $(JOBS)
	$(CESLOPE) devices --kit sg13g2 --dies 200 --build $(BUILD) --jobs $(JOBS)
	$(CESLOPE) statistics --build $(BUILD) --summary reports/devices.md
	cp $(BUILD)/devices/sky130/tt_025C_1v80/cell-sigma.csv reports/cell-sigma-sky130.csv
	cp $(BUILD)/devices/sg13g2/typ_1p20V_25C/cell-sigma.csv reports/cell-sigma-sg13g2.csv

# Device plots of both kits from the CSV files of their last device run.
plots:
	python3 scripts/plots.py devices $(BUILD)/devices/sky130/tt_025C_1v80 $(BUILD)/plots
	python3 scripts/plots.py devices $(BUILD)/devices/sg13g2/typ_1p20V_25C $(BUILD)/plots

signoff:
	signoff run signoff/sky130hd.toml
	signoff run signoff/sg13g2.toml
