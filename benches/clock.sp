groundclock clock: lock frequency, duty, supply current and RC tracking
.include top_fixture.spice

.param t_release=1u

* RC COPY
* Copies of the same kit devices as R1, R2 and C2, measured in the same run.
xrcopy 0 rc_r1 rc_r2 0 rc_tap gc_rref
ir1 0 rc_r1 100n
ir2 0 rc_r2 100n
xc2copy rc_c2 0 sky130_fd_pr__cap_mim_m3_1 W=32.3 L=32.3 MF=1
ic2 0 rc_c2 pwl(0 0 1u 0 1.001u 100n 11u 100n 11.001u 0)
rc2 rc_c2 0 1t

.control
save v(clk) v(ready) v(rc_r1) v(rc_r2) v(rc_c2) i(vsup)
tran 2n 36u 0 20n
meas tran r1_v avg v(rc_r1) from=2u to=20u
meas tran r2_v avg v(rc_r2) from=2u to=20u
let r1_ohm = r1_v/100n
let r2_ohm = r2_v/100n
meas tran c2_v1 find v(rc_c2) at=2u
meas tran c2_v2 find v(rc_c2) at=10u
let c2_f = 100n*8u/(c2_v2 - c2_v1)
meas tran idd_a avg i(vsup) from=26u to=36u
let idd_ua = -idd_a*1e6
print idd_ua
meas tran ready_s when v(ready)=0.8 rise=1
echo "$&ready_s" > ready.txt
echo "r1 = $&r1_ohm" > rc.txt
echo "r2 = $&r2_ohm" >> rc.txt
echo "c2 = $&c2_f" >> rc.txt
wrdata clk.txt v(clk)
.endc
.end
