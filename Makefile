CARGO ?= cargo
CESLOPE = target/release/ceslope
JOBS ?= $(shell nproc)

.PHONY: all build test sample liberty reports signoff full

all: build
	$(CESLOPE) all --jobs $(JOBS)

build:
	$(CARGO) build --release --locked

test:
	$(CARGO) test --release --locked -- --test-threads=$(JOBS)

sample: build
	$(CESLOPE) all --sample .ci/sample.toml --jobs $(JOBS)

# Copies the fresh files over the committed ones; the first line of each names its command.
liberty:
	cp build/lib/*.lib liberty/

# The size plans are printed from the kit files, with their command as the first line.
reports: build
	$(CESLOPE) devices --kit sky130 --plan > reports/size-plan-sky130.md
	$(CESLOPE) devices --kit sg13g2 --plan > reports/size-plan-sg13g2.md

signoff:
	signoff run signoff/sky130hd.toml
	signoff run signoff/sg13g2.toml
