# rhimir build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rhimir_bias rhimir_frontend rhimir_core rhimir_replica rhimir_conveyor rhimir_ota rhimir_ambient
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlists function test unit rules signoff pending crossings low-gmin tia-block headroom model-grid model-snr clean

all: function

netlists: $(NETLISTS)

# Leaf netlists from the schematics. xschem exits 1 without a netlist when
# HOME has no .xschem folder, so the folder is made first.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.log; exit 1; }

function: netlists
	signoff sim signoff/rhimir.toml function --corner tt

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: netlists layout pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit $$?; done

# LU.b and the wide-metal space on the drawn core, measured by the project's own script
rules: layout
	$(LAYOUT_PYTHON) scripts/kit_rules.py build/layout/rhimir_core.gds --cell rhimir_core

test: netlists layout unit rules signoff

# Runs outside CI, whose results are recorded in the design review.
crossings: netlists layout
	@for bench in gain stability startup; do for corner in ss_cold_high ff_hot_low ff_slow_passives ss_fast_passives; do \
	  signoff sim runs/crossings.toml $$bench --corner $$corner | grep '^row'; done; done

low-gmin: netlists layout
	signoff sim runs/low_gmin.toml startup --corner ss_cold

# Saturation margin of every biased device of the six leaves over P1 to P7, at the
# locked corners and the crossings: each device's least margin and its point, the
# diodes (diode_) and the cut-off return path (cutoff_) apart, then the least of the
# saturated devices and the worst triode ratio.
headroom: netlists
	@for corner in tt ss_cold ss_hot ff_cold ss_cold_high ff_hot_low ff_slow_passives ss_fast_passives; do \
	  echo "corner $$corner"; signoff sim runs/headroom.toml headroom --corner $$corner --schematic | grep '^row'; \
	  grep -h -E '^(margin_|least of |triode_ratio_max)' build/signoff/headroom.sim.headroom/spec/headroom/$$corner/run.log; done

tia-block: netlists
	@for corner in tt ss_cold ss_hot ff_cold; do signoff sim runs/tia_block.toml tia_block --corner $$corner | grep '^row'; done

# Model records outside CI, at every corner: the fine control grid and the SNR
# over the photocurrent range. Each corner's model bench run gives the block
# parameters (and the header and cells) that the record reads.
# the sign-off's corners, which the model and datasheet records share
CORNERS := tt ss_cold ss_hot ff_cold ff_hot_low
VENV_PYTHON := build/venv/bin/python
MODEL_RUN := build/signoff/rhimir.sim.model/spec/model

model-grid: netlists layout venv
	@for corner in $(CORNERS); do echo "corner $$corner"; \
	  signoff sim signoff/rhimir.toml model --corner $$corner | grep '^row' && \
	  $(VENV_PYTHON) -m model.grid $(MODEL_RUN)/$$corner/parameters.json build/model/grid_$$corner.csv | grep '^grid_' || exit 1; done

model-snr: netlists layout venv
	@for corner in $(CORNERS); do echo "corner $$corner"; \
	  signoff sim signoff/rhimir.toml model --corner $$corner | grep '^row' && \
	  $(VENV_PYTHON) -m model.snr $(MODEL_RUN)/$$corner build/model/snr_$$corner.csv || exit 1; done

clean:
	rm -rf build

# Drawn core
# Magic runs the layout script in batch and exits 0 even after a Tcl error, so
# the old GDS is removed first and the new one must exist.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout:
	@mkdir -p build/layout
	@rm -f build/layout/rhimir_core.gds build/layout/*.mag
	@echo "layout rhimir_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/rhimir_core.tcl </dev/null >build/layout/rhimir_core.log 2>&1 || { cat build/layout/rhimir_core.log; exit 1; }
	@grep '^layout:' build/layout/rhimir_core.log || true
	@if grep -q '^Error' build/layout/rhimir_core.log; then grep -A3 '^Error' build/layout/rhimir_core.log; exit 1; fi
	@test -s build/layout/rhimir_core.gds || { echo "magic wrote no build/layout/rhimir_core.gds"; tail -20 build/layout/rhimir_core.log; exit 1; }

layout-png: layout
	$(LAYOUT_PYTHON) scripts/layout_png.py build/layout/rhimir_core.gds doc/rhimir_core_layout.png

# Datasheet runs outside CI, at every corner of runs/datasheet.toml with the extracted core
# Each make runs its benches in one signoff sim on two cores, into its own out folder.
DATASHEET := runs/datasheet.toml
DATASHEET_BENCHES := input_range dc_tolerance control_pins no_bias
PLOT_BENCHES := gain response noise_density ambient_rest ambient_curve

# figure lines of a run, from the deck's log and the post script's
FIGURE_LINE := '^[a-z][a-z0-9_]* = [-+0-9.eE]+$$'

.PHONY: venv characterise plots

venv: $(VENV_PYTHON)

$(VENV_PYTHON):
	python3 -m venv build/venv
	$(VENV_PYTHON) -m pip install --quiet numpy scipy matplotlib pytest "klayout>=0.30"

characterise: netlists layout
	@echo "signoff sim $(DATASHEET) $(DATASHEET_BENCHES), log in build/datasheet-characterise.log"
	@status=0; signoff sim $(DATASHEET) $(DATASHEET_BENCHES) -j 2 --samples 0 \
	  --out build/datasheet/characterise >build/datasheet-characterise.log 2>&1 || status=$$?; \
	for bench in $(DATASHEET_BENCHES); do for corner in $(CORNERS); do \
	  echo "bench $$bench, corner $$corner, extracted core"; \
	  folder=build/datasheet/characterise/spec/$$bench/$$corner; \
	  test -s $$folder/run.log || { echo "  no run log"; status=1; continue; }; \
	  grep -hE $(FIGURE_LINE) $$folder/run.log $$(ls $$folder/post.log 2>/dev/null) | sed 's/^/  /'; \
	  done; done; \
	test $$status = 0 || echo "signoff sim failed with status $$status, see build/datasheet-characterise.log"; \
	exit $$status

plots: netlists layout venv
	@echo "signoff sim $(DATASHEET) $(PLOT_BENCHES), log in build/datasheet-plots.log"
	@signoff sim $(DATASHEET) $(PLOT_BENCHES) -j 2 --samples 0 \
	  --out build/datasheet/plots >build/datasheet-plots.log 2>&1 || { tail -5 build/datasheet-plots.log; exit 1; }
	$(VENV_PYTHON) scripts/plot_gain.py
	$(VENV_PYTHON) scripts/plot_response.py
	$(VENV_PYTHON) scripts/plot_noise.py
	$(VENV_PYTHON) scripts/plot_ambient_rest.py
	$(VENV_PYTHON) scripts/plot_ambient_response.py
