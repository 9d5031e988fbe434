groundclock recovery: the loop returns from v_ctrl forced to the OTA's ceiling
.include top_fixture.spice

.param t_release=1u t_force=8u

* CEILING FORCE
* 200 nA into C1 after release drives v_ctrl to the OTA's ceiling, far past any lock point;
* the force then stops and the loop must pull the clock back.
iforce 0 xdut.xcore.v_ctrl pwl(0 0 {t_release} 0 {t_release+10n} 200n {t_release+t_force} 200n {t_release+t_force+10n} 0)

.control
save v(clk) v(ready) v(xdut.xcore.v_ctrl)
tran 2n 80u 0 20n
meas tran top_v max v(xdut.xcore.v_ctrl) from=1u to=10u
print top_v
meas tran free_s when v(clk)=0.9 rise=1 td=9u
echo "$&free_s" > release.txt
wrdata clk.txt v(clk)
.endc
.end
