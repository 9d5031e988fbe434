groundclock pvt: frequency at the row's supply and temperature against its own 27 C, 1.8 V run
.include top_fixture.spice

.param vdd=1.8 t_release=2u

.control
save v(clk)
tran 2n 65u 0 20n
wrdata clk.txt v(clk)
* The reference run: same process and passives, 27 C and 1.8 V.
alterparam vdd=1.8
reset
option temp=27
save v(clk)
tran 2n 65u 0 20n
wrdata clk_ref.txt v(clk)
.endc
.end
