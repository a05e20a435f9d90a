# ==============================================================================
# Makefile    driver benches, tests and block testbenches
# ==============================================================================
CONFIG  := signoff/mysardrive.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot ff_hot_low ss_passive_fast ff_passive_slow
BLOCKS  := $(wildcard benches/block/*.sp)

.PHONY: run plots test test-pytest $(SIGNOFF_RUNS) pytest pending blocks crossings pedestal imbalance compare layout extract layout-check twins layout-png cosim

# ------------------------------------------------------------------------------
# Main job: every bench of the driver at the typical corner
# ------------------------------------------------------------------------------
# The bench list is read from the configuration, so that a bench added there
# runs too. signoff leaves the table of figures against limits in the out folder.
RUN_BENCHES = $(shell python3 -c 'import tomllib; print(*[bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb")).get("bench", [])])')
RUN_JOBS   ?= $(shell nproc)
RUN_DIR    := build/run

run: extract cosim
	@test -n "$(RUN_BENCHES)" || { echo "run: no bench read from $(CONFIG)" >&2; exit 1; }
	@status=0; \
	signoff sim $(CONFIG) $(RUN_BENCHES) --corner tt -j $(RUN_JOBS) --out $(RUN_DIR) || status=1; \
	echo; echo "$(RUN_DIR)/spec/table.md:"; \
	cat $(RUN_DIR)/spec/table.md || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots: tt runs into build/plots, pictures into doc/plots
# ------------------------------------------------------------------------------
PLOT_JOBS ?= 2

plots: extract cosim
	python3 doc/plots.py -j $(PLOT_JOBS)

# ------------------------------------------------------------------------------
# Core layout: Magic script, EXTBlock over the rppd cells, checks and picture
# ------------------------------------------------------------------------------
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set, so Magic cannot load the IHP kit" >&2; exit 1; }
	@test -f $(MAGIC_RC) || { echo "layout: no Magic rcfile at $(MAGIC_RC)" >&2; exit 1; }
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	timeout 600 magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > $(LAYOUT_DIR)/magic.log 2>&1 \
		|| { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@grep -q "^core.tcl: technology ihp-sg13g2" $(LAYOUT_DIR)/magic.log \
		|| { echo "layout: Magic did not load the ihp-sg13g2 technology" >&2; tail -n 5 $(LAYOUT_DIR)/magic.log; exit 1; }
	@grep -q "^core.tcl: done" $(LAYOUT_DIR)/magic.log \
		|| { echo "layout: core.tcl did not finish" >&2; tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_DIR)/core_magic.gds $(LAYOUT_DIR)/core.gds $(LAYOUT_DIR)/bodies.txt

# extracted core for the benches: rppd bodies folded into their resistors,
# parallel units joined
extract: layout
	signoff extract -D extracted= signoff/core.toml core
	python3 layout/fold_bodies.py build/extracted/core.spice $(LAYOUT_DIR)/bodies.txt build/extracted/core_folded.spice
	python3 layout/merge_units.py build/extracted/core_folded.spice build/extracted/core_merged.spice

layout-check: layout
	python3 layout/centroid.py --gds $(LAYOUT_DIR)/core.gds --work $(LAYOUT_DIR)/centroid
	$(PYTHON_EXE) layout/current_density.py $(LAYOUT_DIR)/core.gds

# twin nets of the extraction within 5 %, table into the layout note
TWINS_SOURCE := the extraction of \`\`make extract\`\` (\`\`build/extracted/core_merged.spice\`\`)
twins: extract
	python3 layout/twins.py build/extracted/core_merged.spice --doc doc/notes/core_layout.rst \
		--section after --source "$(TWINS_SOURCE)"

layout-png: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/core.gds doc/core_layout.png

# ------------------------------------------------------------------------------
# Mixed-signal run: mode controller and CDS pattern for d_cosim
# ------------------------------------------------------------------------------
cosim: build/cosim/driver_cosim.vvp build/cosim/speed_edge_cosim.vvp

build/cosim/%.vvp: benches/cosim/%.sv logic/mode_control.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $< logic/mode_control.sv

# ------------------------------------------------------------------------------
# Tests: measurement code, then sign-off of every configuration
# ------------------------------------------------------------------------------
# Each part records its exit status in build/test and lets the next part run,
# so one failure does not hide the others. test then fails if any part failed,
# and prints the open list last. The parts are prerequisites, not recursive
# makes, because make runs a recipe line holding $(MAKE) even under -n.
TEST_DIR     := build/test
TEST_JOBS    ?= $$(nproc)
SIGNOFF_RUNS := $(patsubst signoff/%.toml,test-signoff-%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

test: test-pytest $(SIGNOFF_RUNS)
	@status=0; \
	for part in test-pytest $(SIGNOFF_RUNS); do \
		result=$$(cat $(TEST_DIR)/$$part.status 2>/dev/null); \
		if [ "$$result" = 0 ]; then echo "$$part: passed"; \
		else echo "$$part: failed (exit status $${result:-not recorded})"; status=1; fi; \
	done; \
	echo; echo "signoff/pending:"; \
	cat signoff/pending || status=1; \
	exit $$status

test-pytest:
	@mkdir -p $(TEST_DIR)
	python3 -m pytest -q tests; echo $$? > $(TEST_DIR)/$@.status

# the drawn core, its centroid check, the extraction and the controller's
# build for the mixed-signal run come first
$(SIGNOFF_RUNS): test-signoff-%: layout-check twins cosim
	@mkdir -p $(TEST_DIR)
	signoff run -j $(TEST_JOBS) signoff/$*.toml; echo $$? > $(TEST_DIR)/$@.status

pytest:
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------
# block testbenches at every corner and crossing
blocks:
	@set -e; for deck in $(BLOCKS); do for corner in $(CORNERS); do \
		echo "== $$deck $$corner"; benches/block/run.sh $$deck $$corner; \
	done; done

# the driver's short benches at the crossings of the specification's ranges,
# with ff_hot beside them for reference
CROSSINGS := ff_hot,ff_hot_low,ss_passive_fast,ff_passive_slow
crossings:
	signoff sim benches/crossings/crossings.toml step_fast loop startup pixel headroom \
		--corner $(CROSSINGS) -j 4 --out build/signoff/crossings

# loop rows and supply rejection on the schematic core, against the last
# signoff run of the driver, into the layout note
COMPARE_DIR := build/compare
compare:
	test -f build/signoff/mysardrive/spec/values.csv
	signoff sim $(CONFIG) loop psrr --schematic -j $(RUN_JOBS) --out $(COMPARE_DIR)
	python3 layout/compare.py $(COMPARE_DIR)/spec/values.csv build/signoff/mysardrive/spec/values.csv \
		--schematic-run "signoff sim $(CONFIG) loop psrr --schematic" \
		--extracted-run "signoff run $(CONFIG)"

# feedback-ratio imbalance over the tt mismatch run, stated in the model bench
imbalance:
	signoff sim benches/model/imbalance.toml ratio --samples 30 -j 2 --out build/model/imbalance

# pixel bench with the bottom-plate switch held closed
pedestal:
	signoff sim $(CONFIG) pixel --corner tt --at bottom=0
