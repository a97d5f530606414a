# flux-steer phase rotator channel

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
SWEEP_DIR := build/signoff/phase_rotator.sim.sweep/spec/sweep

.PHONY: all build sweep test script-tests signoff pending clean

all: sweep

build: build/steer_table.inc build/settle_sequence.vvp

build/steer_table.inc: scripts/steer_table.py tb/steer_table_tb.sv rtl/phase_update.sv
	python3 scripts/steer_table.py --out $@

build/settle_sequence.vvp: tb/settle_sequence.sv rtl/phase_update.sv
	mkdir -p build
	iverilog -g2012 -s settle_sequence -o $@ tb/settle_sequence.sv rtl/phase_update.sv

# 32-state phase table at the typical corner, both bands
sweep: build
	signoff sim signoff/phase_rotator.toml sweep --corner tt --at f_lo_ghz=1.3,2.6 --samples 0
	@for table in $$(find $(SWEEP_DIR) -name phase_table.csv | sort); do \
		echo "== $$table"; column -s, -t < $$table; done

script-tests:
	python3 -m pytest -q tests

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: clean build script-tests signoff pending

clean:
	rm -rf build
