groundclock wake: settling from reset release with the sequencer acting
.include top_fixture.spice

.param vdd=1.8 t_release=2u

.control
save v(clk) v(rst_n)
tran 2n 100u 0 20n
meas tran release_s when v(rst_n)=0.9 rise=1
echo "$&release_s" > release.txt
wrdata clk.txt v(clk)
.endc
.end
