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

# Copies the fresh whole-kit libraries over the committed ones, and copies nothing when a file
# belongs to no kit or lacks a cell of its kit file. Libraries of some cells stay in lib/subset/.
liberty:
	@set -e; files=$$(ls $(BUILD)/lib/*.lib); \
	for file in $$files; do \
	  kit=; \
	  for toml in kits/*.toml; do \
	    signoff=$$(sed -n 's/^signoff *= *"\(.*\)"/\1/p' $$toml); \
	    case $$(basename $$file) in "$${signoff}"_*) kit=$$toml ;; esac; \
	  done; \
	  [ -n "$$kit" ] || { echo "liberty: $$file belongs to no kit in kits/, nothing copied"; exit 1; }; \
	  cells=$$(awk -F'"' '/^\[\[cell\]\]/ { cell = 1; next } /^\[/ { cell = 0 } cell && /^name *=/ { print $$2 }' $$kit); \
	  [ -n "$$cells" ] || { echo "liberty: no cell found in $$kit, nothing copied"; exit 1; }; \
	  for cell in $$cells; do \
	    grep -q "^  cell ($$cell) {" $$file || { echo "liberty: $$file lacks $$cell of $$kit, nothing copied"; exit 1; }; \
	  done; \
	done; \
	cp $$files $(LIBERTY)/

# The size plans are printed from the kit files, with their command as the first line.
reports: build
	$(CESLOPE) devices --kit sky130 --plan > reports/size-plan-sky130.md
	$(CESLOPE) devices --kit sg13g2 --plan > reports/size-plan-sg13g2.md

signoff:
	signoff run signoff/sky130hd.toml
	signoff run signoff/sg13g2.toml
