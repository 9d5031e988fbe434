gc_ota: the move of vbp when bias_hi falls

* bias_hi falls at 3 us with the inputs balanced and the output held, as when the wake ends.
* Nothing that bias_hi switches may pull on vbp, which also feeds the sources.
Vsupply vdd 0 {vdd}
Ibias vdd ibias 100n
Rbias_leak vdd ibias 1G
Xbias vdd 0 ibias vbp vbpc vbnc gc_bias
Vinput inp 0 0.35
Vout out 0 0.8
Vmid v_mid 0 0.8
Vhold hold 0 0
Vhold_b hold_b 0 {vdd}
Vstep bias_hi 0 pwl(0 {vdd} 3u {vdd} 3.02u 0)
Xota vdd 0 ibias vbp vbpc vbnc inp inp out v_mid bias_hi hold hold_b gc_ota

.control
set num_threads=1
tran 5n 10u
let vbp_before = -1
meas tran vbp_before find v(vbp) at=2.9u
let vbp_step = abs(v(vbp) - vbp_before)
let vbp_kick = -1
meas tran vbp_kick max vbp_step from=2.9u to=10u
if vbp_before > 0 & vbp_kick >= 0
  let vbp_kick_mv = 1000 * vbp_kick
  echo "vbp_kick_mv = $&vbp_kick_mv"
else
  echo "ERROR: vbp step measure failed"
end
.endc
.end
