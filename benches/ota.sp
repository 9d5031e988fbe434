gc_ota unity-gain phase margin, transconductance, offset and start-up in both bias modes

* SUPPLY
.param bias_mode=0
.param shift=0.45
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 10
Vota vdd vdd_ota 0

* BIAS
Ibias vdd ibias 100n
Rbias_leak vdd ibias 1G
Xbias vdd 0 ibias vbp vbpc vbnc gc_bias

* INPUT NEAR V_R
Rtop vdd inp_divider 4.1Meg
Rbottom inp_divider 0 1Meg
Cfilter inp_divider 0 100p
Rinput inp_divider inp 100k

* UNITY-GAIN LOOP, OPEN FOR AC
* The shift keeps out at a lock-like 0.8 V, inside its 0.45 to 1.15 V range, and is a short for AC.
Vshift out feedback {shift}
Lloop feedback inn 1e12
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

* CONTROL LEVELS
Rhold hold 0 1k
Rhold_b hold_b vdd 1k
Vbias_hi bias_hi_source 0 {bias_mode*vdd}
Rbias_hi bias_hi_source bias_hi 1k

* OTA AND V-TO-I LOAD
Xota vdd_ota 0 ibias vbp vbpc vbnc inp inn out v_mid bias_hi hold hold_b gc_ota
Xv2i vdd 0 ibias vbp out v_mid vsp vsn gc_v2i

* TRANSCONDUCTANCE COPY
* A second OTA with its output held at 0.8 V, so C1 carries no signal current.
* Its output source also measures C1 from the output admittance.
Vgm_supply vdd vdd_gm 0
Ibias_gm vdd ibias_gm 100n
Rbias_gm_leak vdd ibias_gm 1G
Xbias_gm vdd_gm 0 ibias_gm vbp_gm vbpc_gm vbnc_gm gc_bias
Vgm_inp inp_gm 0 dc 0.35 ac 1
Vgm_inn inn_gm 0 0.35
Vgm_out out_gm 0 dc 0.8 ac 0
Xota_gm vdd_gm 0 ibias_gm vbp_gm vbpc_gm vbnc_gm inp_gm inn_gm out_gm v_mid bias_hi hold hold_b gc_ota

* POWER-UP COPY
* Supply and bias current ramp together over 1 us with hold asserted until 2 us, as after power-on
* reset. Both inputs share one divider and the output is held, so only the bias moves.
Vpu_supply vdd_pu 0 pwl(0 0 1u {vdd})
Ipu_bias vdd_pu ibias_pu pwl(0 0 1u 100n)
Rpu_bias_leak vdd_pu ibias_pu 1G
Xbias_pu vdd_pu 0 ibias_pu vbp_pu vbpc_pu vbnc_pu gc_bias
Rpu_top vdd_pu inp_pu 4.1Meg
Rpu_bottom inp_pu 0 1Meg
Rpu_mid_top vdd_pu v_mid_pu 1Meg
Rpu_mid_bottom v_mid_pu 0 1Meg
Vpu_out out_pu 0 pwl(0 0 1u 0.8)
Vpu_hold hold_pu 0 pwl(0 0 1u {vdd} 2u {vdd} 2.05u 0)
Vpu_hold_b hold_b_pu 0 pwl(0 0 2u 0 2.05u {vdd})
Xota_pu vdd_pu 0 ibias_pu vbp_pu vbpc_pu vbnc_pu inp_pu inp_pu out_pu v_mid_pu 0 hold_pu hold_b_pu gc_ota

.control
set num_threads=1

* OPERATING POINT, NORMAL BIAS
op

* V_SC OF THE CORNER
* The deck only sees the supply, which tells the three corners apart.
let supply = v(vdd_source)
if supply < 1.7
  let v_sc = 0.154
else
  if supply > 1.9
    let v_sc = 0.126
  else
    let v_sc = 0.145
  end
end
set v_sc_value = $&v_sc
let tail_vds = v(vdd_ota) - v(xota.tail)
echo "tail_vds_v = $&tail_vds"
let input_offset = 1000 * (v(inp) - v(inn))
echo "vos_mv = $&input_offset"
let tail_current = abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[id])
let fold_p_current = abs(@m.xota.xmncp.msky130_fd_pr__nfet_01v8[id])
let fold_n_current = abs(@m.xota.xmncn.msky130_fd_pr__nfet_01v8[id])
let fold_ratio = fold_p_current / (tail_current / 2)
if fold_n_current < fold_p_current
  let fold_ratio = fold_n_current / (tail_current / 2)
end
echo "fold_ratio = $&fold_ratio"
let tail_na = 1e9 * tail_current
echo "tail_na = $&tail_na"
set tail_value = $&tail_current

* SUPPLY CURRENT AND START-UP
tran 20n 40u
let idd_avg = -1
meas tran idd_avg avg i(Vota) from=20u to=40u
if idd_avg > 0
  let idd = 1e9 * idd_avg
  echo "idd_na = $&idd"
else
  echo "ERROR: idd measure failed"
end

* Each self-biased node settles at the last moment it is 1% or more away from its value at 40 us.
let bias_settle = 0
foreach bias_node xota_pu.nbias xota_pu.mirror vbp_pu vbpc_pu vbnc_pu
  let wave = v($bias_node)
  let final = wave[length(wave) - 1]
  let settle_error = abs(wave - final) - 0.01 * abs(final)
  let late = -1
  meas tran late when settle_error=0 cross=last
  if late < 0
    echo "ERROR: start-up measure failed for $bias_node"
  end
  let late_us = 1e6 * late
  echo "$bias_node settles at $&late_us us"
  if late > bias_settle
    let bias_settle = late
  end
end
let bias_settle_us = 1e6 * bias_settle
echo "bias_settle_us = $&bias_settle_us"

* C1 AND ITS ZERO FROM THE OUTPUT IMPEDANCE
* At 10 kHz the output sees R_z in series with C1, far below the OTA's own output resistance.
alter @vgm_inp[acmag] = 0
alter @vgm_out[acmag] = 1
ac lin 1 10k 10k
let z_out = -1 / i(Vgm_out)
let c1 = 1 / (2 * pi * 10k * abs(imag(z_out)))
let r_zero = real(z_out)
let c1_pf = 1e12 * c1
let r_zero_meg = 1e-6 * r_zero
let zero_us = 1e6 * r_zero * c1
echo "c1_pf = $&c1_pf"
echo "r_zero_meg = $&r_zero_meg"
echo "zero_us = $&zero_us"
set c1_value = $&c1
alter @vgm_inp[acmag] = 1
alter @vgm_out[acmag] = 0

* NORMAL BIAS
ac dec 20 10 10Meg
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let ugf = -1
let phase_ugf = -1000
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
let gm = 1e6 * mag(i(Vgm_out)[0])
if ugf > 0 & phase_ugf > -999
  let pm = 180 + phase_ugf
  let ugf_khz = ugf / 1000
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf_khz"
  echo "gm_us = $&gm"
  let fc_khz = 1e-3 * gm * 1e-6 * $v_sc_value * 4.7 / (2 * pi * $c1_value)
  echo "fc_khz = $&fc_khz"
else
  echo "ERROR: phase margin measure failed, normal bias"
end

* OUTPUT CURRENT NEAR BALANCE, NORMAL BIAS
dc Vgm_inp 0.32 0.38 0.03
let out_low = i(Vgm_out)[0]
let out_high = i(Vgm_out)[2]
set out_low_value = $&out_low
set out_high_value = $&out_high

* WAKE BIAS
alterparam bias_mode=1
reset
op
let input_offset = 1000 * (v(inp) - v(inn))
echo "vos_hi_mv = $&input_offset"

ac dec 20 10 10Meg
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let ugf = -1
let phase_ugf = -1000
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
let gm = 1e6 * mag(i(Vgm_out)[0])
if ugf > 0 & phase_ugf > -999
  let pm = 180 + phase_ugf
  let ugf_khz = ugf / 1000
  echo "pm_deg = $&pm"
  echo "ugf_hi_khz = $&ugf_khz"
  echo "gm_hi_us = $&gm"
else
  echo "ERROR: phase margin measure failed, wake bias"
end

* SLEW PATHS NEAR BALANCE
* Extra output current that bias_hi brings at +-30 mV of input, in percent of the tail.
dc Vgm_inp 0.32 0.38 0.03
let extra_low = abs(i(Vgm_out)[0] - $out_low_value)
let extra_high = abs(i(Vgm_out)[2] - $out_high_value)
let slew_leak_pct = 100 * extra_low / $tail_value
if extra_high > extra_low
  let slew_leak_pct = 100 * extra_high / $tail_value
end
echo "slew_leak_pct = $&slew_leak_pct"
.endc
.end
