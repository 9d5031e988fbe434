gc_isrc chopping: locked frequency against the chop overlap, front end with an ideal VCO

* VCO CENTRE
* Near each corner's lock point, picked by the supply, so that the preset starts close to lock.
.param f_centre = {vdd < 1.7 ? 0.842e6 : vdd > 1.9 ? 1.305e6 : 1.003e6}
.param v_centre = {vdd < 1.7 ? 0.690 : vdd > 1.9 ? 0.927 : 0.770}
.param kv = {vdd < 1.7 ? 6.2 : vdd > 1.9 ? 2.66 : 4.1}
.param overlap = 4e-3
.param chopping = 1

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 100n
vhold hold 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vmid v_mid 0 {v_centre}

* FRONT END
xbias vdd 0 ibias vbp vbpc vbnc gc_bias
xisrc vdd 0 vbp vbpc chop chop_b v_r v_c gc_isrc
xrref 0 v_r v_c v_sc v_tap gc_rref
xc2 vdd 0 v_sc v_tap p1 p1b p2 hold gc_c2
xota vdd 0 ibias vbp vbpc vbnc v_c v_r v_ctrl v_mid bias_hi hold_ota hold_ota_b gc_ota
xphase vdd 0 clk chop_q p1 p1b p2 chop_phase chop_phase_b gc_phase

* WIRE LOADS
* As in gc_core.
cw_vr v_r 0 25f
cw_vc v_c 0 25f
cw_vsc v_sc 0 40f
cw_vtap v_tap 0 15f
cw_vctrl v_ctrl 0 15f
cw_p1 p1 0 20f
cw_p1b p1b 0 20f
cw_p2 p2 0 20f
cw_chop chop_phase 0 20f
cw_chop_b chop_phase_b 0 20f

* IDEAL VCO AND SEQUENCER
* The ring, V-to-I and sequencer are ideal, so a 70 us lock costs about a minute.
* ph counts clk periods on a 1 nF node and stands still while hold is high. clk falls at
* every whole ph, chopping starts after 2 periods and bias_hi falls after 8.
bph 0 ph i = {1e-9 * (v(hold) < 0.9 ? 1 : 0) * min(f_centre * exp(kv * (v(v_ctrl) - v_centre)), 4e6)}
cph ph 0 1n
rph ph 0 1e15
bclk clk 0 v = {vdd * 0.5 * (1 - tanh(30 * sin(2 * pi * v(ph))))}
bchop_q chop_q 0 v = {chopping > 0.5 && v(ph) > 2.25 ? vdd * 0.5 * (1 - tanh(30 * sin(pi * v(ph)))) : 0}
bbias bias_hi 0 v = {vdd * 0.5 * (1 - tanh(50 * (v(ph) - 8)))}
bhold_ota hold_ota 0 v = {v(hold) > 0.9 ? vdd : 0}
bhold_ota_b hold_ota_b 0 v = {vdd - v(hold_ota)}

* CHOP DRIVE
* Each line rises with the early edge and falls with the late one, as gc_phase does, and the
* overlap is a share of a period (4e-3 is 4 ns at 1 MHz). The edges last about 1 ns.
bearly early 0 v = {chopping > 0.5 && v(ph) > 2.25 ? tanh(300 * sin(pi * v(ph))) : -1}
blate late 0 v = {chopping > 0.5 && v(ph) > 2.25 ? tanh(300 * sin(pi * (v(ph) - overlap))) : -1}
* The products are smooth versions of NAND and OR, which keep the time step large.
bchop chop_drive 0 v = {vdd * (1 - 0.25 * (1 + v(early)) * (1 + v(late)))}
bchop_b chop_b_drive 0 v = {vdd * (1 - 0.25 * (1 - v(early)) * (1 - v(late)))}
rchop chop_drive chop 1k
rchop_b chop_b_drive chop_b 1k
cw_drive chop 0 20f
cw_drive_b chop_b 0 20f

.control
set num_threads=1
save v(ph)

* THREE RUNS
* Overlap of 4 ns, then 8 ns, then no chopping, each measured over its last three chopping pairs.
let f_mean = vector(3)
let f_early = vector(3)
let runs = 0
while runs < 3
  if runs eq 1
    alterparam overlap = 8e-3
    reset
  end
  if runs eq 2
    alterparam chopping = 0
    alterparam overlap = 4e-3
    reset
  end
  tran 2n 70u 0 20n

  * Two windows of three chopping pairs each, ending at the last whole clk period.
  let ph_end = -1
  meas tran ph_end find v(ph) at=70u
  let edge_c = floor(ph_end) - 1
  let edge_b = edge_c - 6
  let edge_a = edge_c - 12
  let t_a = -1
  let t_b = -1
  let t_c = -1
  meas tran t_a when v(ph)=$&edge_a
  meas tran t_b when v(ph)=$&edge_b
  meas tran t_c when v(ph)=$&edge_c
  if ph_end < 20 | t_a < 0 | t_b <= t_a | t_c <= t_b
    echo "error: a phase measure failed"
    quit 1
  end
  let f_early[runs] = 6 / (t_b - t_a)
  let f_mean[runs] = 6 / (t_c - t_b)
  let runs = runs + 1
end

* RESULTS
* A run whose two windows differ by more than 0.02% has not settled.
let drift = abs(f_mean / f_early - 1) * 100
if vecmax(drift) gt 0.02
  echo "error: a run did not settle inside 70 us"
  print drift
  quit 1
end
let f_overlap = f_mean[0] / 1e6
let f_double = f_mean[1] / 1e6
let f_unchopped = f_mean[2] / 1e6
let overlap_shift = (f_mean[1] / f_mean[0] - 1) * 100
let chop_shift = (f_mean[0] / f_mean[2] - 1) * 100
echo "freq_overlap_mhz = $&f_overlap"
echo "freq_double_overlap_mhz = $&f_double"
echo "freq_unchopped_mhz = $&f_unchopped"
echo "overlap_shift_pct = $&overlap_shift"
echo "chop_shift_pct = $&chop_shift"
.endc

.end
