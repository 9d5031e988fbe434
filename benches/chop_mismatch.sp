groundclock chopping check: lock frequency with a 3% source mismatch of either sign against the matched run
.include top_fixture.spice

.param vdd=1.8 t_release=2u

.control
* A 1.9 mV threshold shift on the three units of source A moves its current by about 3%.
save v(clk)
tran 2n 110u 0 20n
wrdata clk_matched.txt v(clk)
foreach shift 0.0019 -0.0019
  alter @m.xdut.xcore.xisrc.xma1.msky130_fd_pr__pfet_01v8[delvto]=$shift
  alter @m.xdut.xcore.xisrc.xma2.msky130_fd_pr__pfet_01v8[delvto]=$shift
  alter @m.xdut.xcore.xisrc.xma3.msky130_fd_pr__pfet_01v8[delvto]=$shift
  tran 2n 110u 0 20n
  wrdata clk_$shift.txt v(clk)
end
.endc
.end
