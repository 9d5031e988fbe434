* groundclock: analog core, sequencer and output buffer

.subckt groundclock vdd vss ibias rst_n clk ready
xcore vdd vss ibias clk_div chop_q bias_hi hold hold_b park ready clk_ring gc_core
xseq vdd vss clk_ring rst_n clk_div chop_q bias_hi ready hold hold_b gc_seq

* LOOP PARK
* The OTA output stays on its v_mid preset until ready, so v_sc settles on the
* running clock first and the loop starts together with chopping.
xpark ready vss vss vdd vdd park sky130_fd_sc_hd__inv_1

* OUTPUT BUFFER
xbuf clk_div vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
cw_div clk_div vss 10f
cw_seq chop_q vss 5f
.ends groundclock
