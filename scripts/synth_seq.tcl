# Run from the repository root: yosys -c scripts/synth_seq.tcl
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic
file mkdir $out_dir

# READ AND ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS rtl/gc_seq.sv
yosys hierarchy -check -top gc_seq
yosys synth -top gc_seq -flatten

# MAP TO KIT CELLS
# The lpflow cells are kept out because they need switched supplies that the
# SPICE subcircuit does not have.
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# A port driven straight from another port (hold_b from rst_n) gets a buffer,
# so that every output of the subcircuit has a driver of its own.
yosys splitnets -ports
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys check -assert

# WRITE
yosys tee -q -o $out_dir/gc_seq.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out_dir/gc_seq.v
