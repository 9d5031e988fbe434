# gc_seq: synthesis to sky130_fd_sc_hd cells, its SPICE subcircuit and its benches
SEQ_PORTS := clk_ring rst_n clk chop bias_hi ready hold hold_b

.PHONY: logic logic-test

logic: build/netlist/gc_seq.spice

build/logic/gc_seq.v: rtl/gc_seq.sv scripts/synth_seq.tcl | pdk
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_seq.tcl
	@test -s $@

build/netlist/gc_seq.spice: build/logic/gc_seq.v scripts/gates_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/gates_to_spice.py $< -o $@ --ports "$(SEQ_PORTS)"

logic-test: build/logic/gc_seq.v
	scripts/logic_bench.sh logic
	scripts/logic_bench.sh logic_reset
	scripts/logic_bench.sh logic_gates
	$(PYTHON) -m pytest -q tests/test_gates_to_spice.py
