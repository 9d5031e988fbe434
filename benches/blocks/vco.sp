gc_v2i and gc_ring frequency against v_ctrl

* SUPPLY AND BIAS
vsupply supply 0 pwl 0 0 1u {vdd}
rsupply supply vdd 10
vbias_meter vdd vdd_bias 0
vv2i_meter vdd vdd_v2i 0
vring_meter vdd vdd_ring 0
ibias vdd_bias ibias 100n
rbias vdd_bias ibias 1g
xbias vdd_bias 0 ibias vbp vbpc vbnc gc_bias

* CONTROL STAIRCASE
vcontrol control 0 pwl 0 0 8u 0 8.2u 0.45 24u 0.45 24.2u 0.55 40u 0.55 40.2u 0.65 56u 0.65 56.2u 0.75 72u 0.75 72.2u 0.85 88u 0.85 88.2u 1.0 104u 1.0 104.2u 1.15 120u 1.15 120.2u {vdd} 136u {vdd}
rcontrol control v_ctrl 10k

xv2i vdd_v2i 0 ibias vbp v_ctrl v_mid vsp vsn gc_v2i
xring vdd_ring 0 vsp vsn 0 clk_ring gc_ring
cload clk_ring 0 5f

.control
set num_threads=1
save v(clk_ring) v(vdd) v(v_mid) v(v_ctrl) i(vv2i_meter) i(vring_meter)
tran 1n 136u
linearize v(clk_ring) v(vdd) v(v_mid) i(vv2i_meter) i(vring_meter)
let last = length(time) - 1
let th = v(vdd)[last] / 2
let up = v(clk_ring) gt th

* FREQUENCY PER STEP
* Edges are counted over the last 10 us of each step. Below three edges the
* count over the window is printed instead, so a stopped ring prints 0.
let w = up[14000,23999]
let tw = time[14001,23999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f045 = (count - 1) / (final - first) / 1e6
else
  let f045 = count / 10
end
let w = up[30000,39999]
let tw = time[30001,39999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f055 = (count - 1) / (final - first) / 1e6
else
  let f055 = count / 10
end
let w = up[46000,55999]
let tw = time[46001,55999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f065 = (count - 1) / (final - first) / 1e6
else
  let f065 = count / 10
end
let w = up[62000,71999]
let tw = time[62001,71999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f075 = (count - 1) / (final - first) / 1e6
else
  let f075 = count / 10
end
let inom = mean(i(vv2i_meter)[62000,71999]) + mean(i(vring_meter)[62000,71999])
let imid = mean(v(v_mid)[62000,71999])
let w = up[78000,87999]
let tw = time[78001,87999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f085 = (count - 1) / (final - first) / 1e6
else
  let f085 = count / 10
end
let w = up[94000,103999]
let tw = time[94001,103999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f100 = (count - 1) / (final - first) / 1e6
else
  let f100 = count / 10
end
let w = up[110000,119999]
let tw = time[110001,119999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let f115 = (count - 1) / (final - first) / 1e6
else
  let f115 = count / 10
end
let w = up[126000,135999]
let tw = time[126001,135999]
let rise = (w[1,length(w)-1] - w[0,length(w)-2]) gt 0.5
let count = mean(rise) * length(rise)
if count ge 3
  let first = vecmin(tw * rise + 1 * (rise lt 0.5))
  let final = vecmax(tw * rise)
  let fmax = (count - 1) / (final - first) / 1e6
else
  let fmax = count / 10
end

* RESULTS
echo "fring_mhz_045 = $&f045"
echo "fring_mhz_055 = $&f055"
echo "fring_mhz_065 = $&f065"
echo "fring_mhz_075 = $&f075"
echo "fring_mhz_085 = $&f085"
echo "fring_mhz_100 = $&f100"
echo "fring_mhz_115 = $&f115"
echo "fring_max_mhz = $&fmax"
let idd = inom * 1e9
echo "v_mid_v = $&imid"
echo "idd_na = $&idd"
.endc

.end
