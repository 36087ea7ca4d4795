# rhimir build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rhimir_bias rhimir_frontend rhimir_core rhimir_replica rhimir_conveyor rhimir_ota
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlists function test unit signoff pending crossings low-gmin tia-block headroom clean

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

signoff: netlists pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit $$?; done

test: netlists unit signoff

# Runs outside CI, whose results are recorded in the design review.
crossings: netlists
	@for bench in gain stability startup; do for corner in ss_cold_high ff_hot_low ff_slow_passives ss_fast_passives; do \
	  signoff sim runs/crossings.toml $$bench --corner $$corner | grep '^row'; done; done

low-gmin: netlists
	signoff sim runs/low_gmin.toml startup --corner ss_cold

# Saturation margin of each device over P1 to P7, at the locked corners and the crossings.
headroom: netlists
	@for corner in tt ss_cold ss_hot ff_cold ss_cold_high ff_hot_low ff_slow_passives ss_fast_passives; do \
	  echo "corner $$corner"; signoff sim runs/headroom.toml headroom --corner $$corner --schematic | grep '^row'; \
	  grep -h '^margin_mv_' build/signoff/headroom.sim.headroom/spec/headroom/$$corner/run.log; done

tia-block: netlists
	@for corner in tt ss_cold ss_hot ff_cold; do signoff sim runs/tia_block.toml tia_block --corner $$corner | grep '^row'; done

clean:
	rm -rf build
