gc_ota unity-gain phase margin, both bias modes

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
Vgm_supply vdd vdd_gm 0
Ibias_gm vdd ibias_gm 100n
Rbias_gm_leak vdd ibias_gm 1G
Xbias_gm vdd_gm 0 ibias_gm vbp_gm vbpc_gm vbnc_gm gc_bias
Vgm_inp inp_gm 0 dc 0.35 ac 1
Vgm_inn inn_gm 0 0.35
Vgm_out out_gm 0 0.8
Xota_gm vdd_gm 0 ibias_gm vbp_gm vbpc_gm vbnc_gm inp_gm inn_gm out_gm v_mid bias_hi hold hold_b gc_ota

.control
set num_threads=1

* OPERATING POINT
op
let tail_vds = v(vdd_ota) - v(xota.tail)
echo "tail_vds_v = $&tail_vds"
let input_offset = 1000 * (v(inp) - v(inn))
echo "vos_sys_mv = $&input_offset"

* SUPPLY CURRENT
tran 100n 40u
let idd_avg = -1
meas tran idd_avg avg i(Vota) from=20u to=40u
if idd_avg > 0
  let idd = 1e9 * idd_avg
  echo "idd_na = $&idd"
else
  echo "ERROR: idd measure failed"
end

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
else
  echo "ERROR: phase margin measure failed, normal bias"
end

* WAKE BIAS
alterparam bias_mode=1
reset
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
else
  echo "ERROR: phase margin measure failed, wake bias"
end
.endc
.end
