CARGO ?= cargo
CESLOPE = target/release/ceslope
JOBS ?= $(shell nproc)
BUILD = build
LIBERTY = liberty

.PHONY: all build test sample liberty reports signoff full

all: build
	$(CESLOPE) all --build $(BUILD) --jobs $(JOBS)

build:
	$(CARGO) build --release --locked

test:
	$(CARGO) test --release --locked -- --test-threads=$(JOBS)

sample: build
	$(CESLOPE) all --sample .ci/sample.toml --build $(BUILD) --jobs $(JOBS)

# Copies the fresh whole-kit libraries over the committed ones; the first line of each names
# its command. Libraries of some cells of a kit stay in lib/subset/.
liberty:
	cp $(BUILD)/lib/*.lib $(LIBERTY)/

# The size plans are printed from the kit files, with their command as the first line.
reports: build
	$(CESLOPE) devices --kit sky130 --plan > reports/size-plan-sky130.md
	$(CESLOPE) devices --kit sg13g2 --plan > reports/size-plan-sg13g2.md

signoff:
	signoff run signoff/sky130hd.toml
	signoff run signoff/sg13g2.toml
