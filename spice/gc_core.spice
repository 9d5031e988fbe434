* groundclock analog core

.subckt gc_core vdd vss ibias clk chop_q bias_hi hold hold_b park park_b clk_ring
* BIAS AND REFERENCE
xbias vdd vss ibias vbp vbpc vbnc gc_bias
xisrc vdd vss vbp vbpc chop chop_b v_r v_c gc_isrc
xrref vss v_r v_c v_sc v_tap gc_rref
xc2 vdd vss v_sc v_tap p1 p1b p2 hold gc_c2

* LOOP
xota vdd vss ibias vbp vbpc vbnc v_c v_r v_ctrl v_mid bias_hi park park_b gc_ota
xv2i vdd vss ibias vbp v_ctrl v_mid vsp vsn gc_v2i
xring vdd vss vsp vsn hold clk_ring gc_ring
xphase vdd vss clk chop_q p1 p1b p2 chop chop_b gc_phase

* WIRE LOADS
* Estimated from the planned floorplan: about 0.1 fF/um of metal 1 and 2 plus the
* far pins. The long runs are v_r and v_c to the resistor array and v_sc to C2 and C3.
cw_vr v_r vss 25f
cw_vc v_c vss 25f
cw_vsc v_sc vss 40f
cw_vtap v_tap vss 15f
cw_vctrl v_ctrl vss 15f
cw_vmid v_mid vss 10f
cw_vsp vsp vss 15f
cw_vsn vsn vss 15f
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p2 p2 vss 20f
cw_chop chop vss 20f
cw_chopb chop_b vss 20f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 15f
cw_ring clk_ring vss 10f
.ends gc_core
