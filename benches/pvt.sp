groundclock pvt: frequency at the row's supply and temperature against its own 27 C, 1.8 V run
.include top_fixture.spice

.param t_release=1u

.control
save v(clk) v(ready)
tran 2n 36u 0 20n
meas tran ready_s when v(ready)=0.8 rise=1
echo "$&ready_s" > ready.txt
wrdata clk.txt v(clk)

* REFERENCE RUN
* Same process and passives at 27 C and 1.8 V. The option follows the reset,
* which would otherwise restore the deck's own temperature.
alterparam vdd=1.8
reset
option temp=27
save v(clk) v(ready)
tran 2n 36u 0 20n
meas tran ready_s when v(ready)=0.8 rise=1
echo "$&ready_s" > ready_ref.txt
wrdata clk_ref.txt v(clk)
.endc
.end
