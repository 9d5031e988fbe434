# groundclock build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := gc_bias gc_isrc gc_rref gc_c2 gc_ota gc_v2i gc_ring gc_phase
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
CONFIG := signoff/groundclock.toml

.PHONY: all pdk packages netlists clock test pytest signoff pending wake-powerup chop-mismatch recovery crossings clean

all: netlists logic

include logic.mk

netlists: $(NETLISTS)

pdk:
	@test -d "$(PDK_ROOT)/sky130A/libs.tech" || { echo "PDK_ROOT must point at the folder that holds sky130A (for example export PDK_ROOT=/opt/pdk)"; exit 1; }

# xschem needs its own folder in HOME, which an empty HOME lacks
build/netlist/%.spice: xschem/%.sch | pdk
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $*.spice $<
	@test -s $@

xschem/gc_rref.sch: scripts/type_rref.py
	$(PYTHON) $<

packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# MAIN JOB
# A row that misses prints as missed and still returns non-zero from signoff sim.
clock: packages all
	@echo "make clock: one whole-circuit transient at typical, a few minutes on one core"
	@signoff sim $(CONFIG) clock --corner typical; status=$$?; \
	if [ $$status -ne 0 ]; then echo "make clock: signoff sim returned $$status; a row marked missed above is a design result, any other message a failed run"; fi; \
	exit $$status

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: packages all pytest logic-test signoff pending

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

recovery: all
	signoff sim $(CONFIG) recovery --corner typical

# CORNER CROSSINGS
# Outside CI, about a quarter of an hour on two cores. A missed row still returns non-zero, and the
# table stays in build/signoff/crossings/spec.
crossings: all
	@signoff sim signoff/crossings.toml ota vco phase seq rref --corner ss_rlow,ff_rhigh,ff_hot_low,ss_cold_high -j 2 --out build/signoff/crossings; status=$$?; \
	if [ $$status -ne 0 ]; then echo "make crossings: signoff sim returned $$status; a row marked missed above is a design result, any other message a failed run"; fi; \
	exit $$status

clean:
	rm -rf build
