groundclock wake after power-up: supply ramped from zero, reset held for 200 us
.include top_fixture.spice

.param start_level=0 t_release=200u

.control
save v(clk) v(rst_n)
tran 2n 330u 0 20n
meas tran release_s when v(rst_n)=0.9 rise=1
echo "$&release_s" > release.txt
wrdata clk.txt v(clk)
.endc
.end
