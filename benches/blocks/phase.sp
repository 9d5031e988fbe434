gc_phase gaps, chop overlap and supply current at 1 MHz

* SUPPLY
vsupply supply 0 pwl 0 0 1u {vdd}
rsupply supply vdd 10
vphase_meter vdd vdd_phase 0

* CLOCK AND CHOP INPUTS
* chop_in changes 20 ns after each falling clk edge, once per clk period.
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 10k
vchop chop_source 0 pulse(0 {vdd} 1.02u 2n 2n 998n 2u)
rchop chop_source chop_in 10k

xphase vdd_phase 0 clk chop_in p1 p1b p2 chop chop_b gc_phase
cp1 p1 0 5f
cp1b p1b 0 5f
cp2 p2 0 5f
cchop chop 0 5f
cchop_b chop_b 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(chop) v(chop_b) i(vphase_meter)
tran 0.1n 7u
let last = length(time) - 1
let th = v(vdd)[last] / 2

* EDGES AFTER CLK RISES AT 4.5 US AND FALLS AT 5.0 US
meas tran p2_fall when v(p2)=th fall=1 td=4.4u
meas tran p1_rise when v(p1)=th rise=1 td=4.4u
meas tran p1b_fall when v(p1b)=th fall=1 td=4.4u
meas tran p1_fall when v(p1)=th fall=1 td=4.9u
meas tran p1b_rise when v(p1b)=th rise=1 td=4.9u
meas tran p2_rise when v(p2)=th rise=1 td=4.9u
meas tran p1_next when v(p1)=th rise=1 td=5.4u

* CHOP_IN RISES AT 5.02 US AND FALLS AT 6.02 US
meas tran chop_rise when v(chop)=th rise=1 td=5.0u
meas tran chopb_fall when v(chop_b)=th fall=1 td=5.0u
meas tran chopb_rise when v(chop_b)=th rise=1 td=6.0u
meas tran chop_fall when v(chop)=th fall=1 td=6.0u

meas tran iavg avg i(vphase_meter) from=3.5u to=5.5u

* Each edge must fall inside its own window, so a missing edge fails the bench.
let edges = vector(11)
let edges[0] = p2_fall
let edges[1] = p1_rise
let edges[2] = p1b_fall
let edges[3] = p1_fall
let edges[4] = p1b_rise
let edges[5] = p2_rise
let edges[6] = p1_next
let edges[7] = chop_rise
let edges[8] = chopb_fall
let edges[9] = chopb_rise
let edges[10] = chop_fall
let low = vector(11)
let high = vector(11)
let low[0] = 4.4e-6
let high[0] = 4.6e-6
let low[1] = 4.4e-6
let high[1] = 4.6e-6
let low[2] = 4.4e-6
let high[2] = 4.6e-6
let low[3] = 4.9e-6
let high[3] = 5.1e-6
let low[4] = 4.9e-6
let high[4] = 5.1e-6
let low[5] = 4.9e-6
let high[5] = 5.1e-6
let low[6] = 5.4e-6
let high[6] = 5.6e-6
let low[7] = 5.0e-6
let high[7] = 5.1e-6
let low[8] = 5.0e-6
let high[8] = 5.1e-6
let low[9] = 6.0e-6
let high[9] = 6.1e-6
let low[10] = 6.0e-6
let high[10] = 6.1e-6
let bad = (edges lt low) + (edges gt high)
if mean(bad) gt 0
  echo "error: an edge is missing or outside its window"
  print edges
  quit 1
end

* RESULTS
let gap_p2_p1 = (p1_rise - p2_fall) * 1e9
let gap_p2_p1b = (p1b_fall - p2_fall) * 1e9
let gap_p1_p2 = (p2_rise - p1_fall) * 1e9
let gap_p1b_p2 = (p2_rise - p1b_rise) * 1e9
let overlap_rise = (chopb_fall - chop_rise) * 1e9
let overlap_fall = (chop_fall - chopb_rise) * 1e9
let overlap = overlap_rise
if overlap_fall lt overlap_rise
  let overlap = overlap_fall
end
let fraction = (p1_fall - p1_rise) / (p1_next - p1_rise)
let idd = iavg * 1e9
echo "gap_p2_p1_ns = $&gap_p2_p1"
echo "gap_p2_p1b_ns = $&gap_p2_p1b"
echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "gap_p1b_p2_ns = $&gap_p1b_p2"
echo "chop_overlap_rise_ns = $&overlap_rise"
echo "chop_overlap_fall_ns = $&overlap_fall"
echo "chop_overlap_ns = $&overlap"
echo "p1_fraction = $&fraction"
echo "idd_na = $&idd"

* P1 FRACTION ACROSS THE SUPPLY
* The same process and temperature at 1.62, 1.8 and 1.98 V. C2's share moves f by about
* 0.4 times the change in p1 fraction, so the drift from 1.8 V is the supply term of k.
* The loop's vectors live in the const plot, which every later run can see.
setplot const
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.8
let supplies[2] = 1.98
let fractions = vector(3)
let step = 0
while step < 3
  let supply = supplies[step]
  alterparam vdd = $&supply
  reset
  tran 0.1n 6u
  let half = v(vdd)[length(time) - 1] / 2
  let rise_at = -1
  let fall_at = -1
  let next_at = -1
  meas tran rise_at when v(p1)=half rise=1 td=4.4u
  meas tran fall_at when v(p1)=half fall=1 td=4.9u
  meas tran next_at when v(p1)=half rise=1 td=5.4u
  if rise_at < 4.4e-6 | fall_at < 4.9e-6 | next_at < 5.4e-6
    echo "error: a p1 edge is missing at $&supply V"
    quit 1
  end
  let fractions[step] = (fall_at - rise_at) / (next_at - rise_at)
  let step = step + 1
end
let drift_low = abs(fractions[0] - fractions[1])
let drift_high = abs(fractions[2] - fractions[1])
let drift = drift_low
if drift_high gt drift_low
  let drift = drift_high
end
let fraction_low = fractions[0]
let fraction_high = fractions[2]
echo "p1_fraction_1v62 = $&fraction_low"
echo "p1_fraction_1v98 = $&fraction_high"
echo "p1_fraction_supply_drift = $&drift"
.endc

.end
