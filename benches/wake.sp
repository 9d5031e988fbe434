groundclock wake: settling from reset release with the sequencer acting
.include top_fixture.spice

.param t_release=1u

.control
save v(clk) v(rst_n) v(ready)
tran 2n 36u 0 20n
meas tran release_s when v(rst_n)=0.8 rise=1
meas tran ready_s when v(ready)=0.8 rise=1
echo "$&release_s" > release.txt
echo "$&ready_s" > ready.txt
wrdata clk.txt v(clk)
.endc
.end
