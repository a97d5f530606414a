# flux-steer phase rotator channel

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
SWEEP_DIR := build/signoff/phase_rotator.sim.sweep/spec/sweep
JOBS ?= $(shell nproc)
comma := ,

.PHONY: all build flow bands crossed drive mismatch third-band sweep logic test script-tests signoff pending clean

all: sweep

LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: build/steer_table.inc build/settle_sequence.vvp $(LAYOUTS) flow

# Each drawing script writes build/gds/CELL.gds from the project root. Magic
# exits 0 when its script stops on an error, so the old GDS goes first and
# only a finished script leaves one.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@

# Update register through ORFS on sky130hd, with its routed skew for the settle bench
FLOW_OUTPUTS := build/flow/results/sky130hd/phase_update/base/6_final.odb build/flow/routed_skew.inc

flow: $(FLOW_OUTPUTS)

$(FLOW_OUTPUTS) &: rtl/phase_update.sv $(wildcard flow/*)
	flow/phase_update.sh build

build/steer_table.inc: scripts/steer_table.py tb/steer_table_tb.sv rtl/phase_update.sv
	python3 scripts/steer_table.py --out $@

build/settle_sequence.vvp: tb/settle_sequence.sv rtl/phase_update.sv
	mkdir -p build
	iverilog -g2012 -s settle_sequence -o $@ tb/settle_sequence.sv rtl/phase_update.sv

# 32-state phase table at the typical corner, every band
sweep: build
	signoff sim signoff/phase_rotator.toml sweep --corner tt --at f_lo_ghz=0.65,1.3,2.6 --samples 0
	@for table in $$(find $(SWEEP_DIR) -name phase_table.csv | sort); do \
		echo "== $$table"; column -s, -t < $$table; done

# A sweep run of signoff sim and its table of figures: $(1) output folder,
# $(2) configuration, $(3) the sim arguments. signoff sim ends non-zero when a
# row misses at these points, so its status is left to the table, which
# fails when any run has no figures.
define sweep_table
	-signoff sim $(2) sweep $(3) -j $(JOBS) --out build/$(1) > build/$(1).log
	python3 scripts/band_table.py build/$(1)/spec/sweep > build/$(1).md
	cat build/$(1).md
endef

# Every corner at the edges and centres of the three bands; the table goes to
# the README. The third band's settling at the two corners that CI leaves
# out, whose figures must be there whatever rows they miss.
BAND_CORNERS := tt,ss_hot,ss_cold,ff_cold
BAND_GHZ := 0.55,0.65,0.75,1.1,1.3,1.5,2.2,2.6,3.0
bands: build
	-signoff sim signoff/phase_rotator.toml settle --corner ss_cold,ff_cold --at f_lo_ghz=0.65 -j $(JOBS) \
		--out build/bands_settle > build/bands_settle.log
	@for corner in ss_cold ff_cold; do echo "== $$corner, 0.65 GHz"; \
		grep "^settle_ns\|^glitch_deg\|^updates_off_target" build/bands_settle/spec/settle/$${corner}_f_lo_ghz_0.65/post.log \
		|| exit 1; done
	$(call sweep_table,bands,signoff/phase_rotator.toml,--corner $(BAND_CORNERS) --at f_lo_ghz=$(BAND_GHZ) --samples 0)

# The third band's mismatch run and model at every corner, which CI leaves out
third-band: build
	-signoff sim signoff/phase_rotator.toml model --corner $(BAND_CORNERS) --at f_lo_ghz=0.65 -j $(JOBS) \
		--out build/third_band_model > build/third_band_model.log
	cat build/third_band_model/spec/table.md
	$(call sweep_table,third_band_mismatch,signoff/phase_rotator.toml,--corner tt --at f_lo_ghz=0.65 --samples 10)

# LO drive range: the 32-state sweep at -6, 0 and +6 dBm of available LO
# power, every corner, at the centre of each band
drive: build
	$(call sweep_table,drive,signoff/phase_rotator.toml,--corner $(BAND_CORNERS) --at f_lo_ghz=0.65$(comma)1.3$(comma)2.6 --at lo_dbm=-6$(comma)0$(comma)6 --samples 0)

# Ten fixed-seed mismatch samples at tt in both bands
mismatch: build
	$(call sweep_table,mismatch,signoff/phase_rotator.toml,--corner tt --at f_lo_ghz=1.3$(comma)2.6 --samples 10)

# Crossed corners, once outside CI; figures are printed, none is judged
crossed: build
	signoff sim tests/cases/crossed_corners.toml settle --at f_lo_ghz=2.6 -j $(JOBS) \
		--out build/crossed_settle > build/crossed_settle.log
	signoff sim tests/cases/crossed_corners.toml interpolator_iq dac_array_dc polyphase_iq iq_limiter_drive -j $(JOBS) \
		--out build/crossed_blocks > build/crossed_blocks.log
	signoff sim tests/cases/crossed_corners.toml input_chain --at f_lo_ghz=1.3,2.6 -j $(JOBS) \
		--out build/crossed_chain > build/crossed_chain.log
	$(call sweep_table,crossed,tests/cases/crossed_corners.toml,--at f_lo_ghz=0.65$(comma)1.3$(comma)2.6)

# Update register bench and reset test in Icarus
logic:
	SIGNOFF_DIR=build/logic sh tb/run_logic.sh

script-tests:
	python3 -m pytest -q tests

# One job a core. Sixteen ngspice runs on eight cores took 12% more CPU
# each than eight, and every planted fault is now a single run, so they
# start together at one job a core. The configurations run side by side,
# each into its own log, and the logs are printed in order once every run
# has ended.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: build
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The flow and the script tests are independent, so they run side by side
test: clean
	$(MAKE) -j 2 build script-tests
	$(MAKE) signoff pending

clean:
	rm -rf build
