# groundclock build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := gc_bias gc_isrc gc_rref gc_c2 gc_ota gc_v2i gc_ring gc_phase
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
CONFIG := signoff/groundclock.toml

.PHONY: all netlists clock test pytest signoff pending wake-powerup chop-mismatch clean

all: netlists logic

include logic.mk

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, which an empty HOME lacks
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $*.spice $<
	@test -s $@

xschem/gc_rref.sch: scripts/type_rref.py
	$(PYTHON) $<

# MAIN JOB
clock: all
	signoff sim $(CONFIG) clock --corner typical

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: all pytest logic-test signoff pending

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDED RUNS
wake-powerup: all
	signoff sim $(CONFIG) wake_powerup --corner typical

chop-mismatch: all
	signoff sim $(CONFIG) chop_mm --corner typical

clean:
	rm -rf build
