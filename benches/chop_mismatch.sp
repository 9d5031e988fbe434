groundclock chopping check: lock frequency with a 3% source mismatch of either sign against the matched run
.include top_fixture.spice

.param t_release=1u

.control
save v(clk) v(ready)
tran 2n 36u 0 20n
meas tran ready_s when v(ready)=0.8 rise=1
echo "$&ready_s" > ready_matched.txt
wrdata clk_matched.txt v(clk)

* A 1.9 mV threshold shift on the four units of source A moves its current by about 3%.
foreach shift 0.0019 -0.0019
  alter @m.xdut.xcore.xisrc.xma1.msky130_fd_pr__pfet_01v8[delvto]=$shift
  alter @m.xdut.xcore.xisrc.xma2.msky130_fd_pr__pfet_01v8[delvto]=$shift
  alter @m.xdut.xcore.xisrc.xma3.msky130_fd_pr__pfet_01v8[delvto]=$shift
  alter @m.xdut.xcore.xisrc.xma4.msky130_fd_pr__pfet_01v8[delvto]=$shift
  tran 2n 36u 0 20n
  meas tran ready_s when v(ready)=0.8 rise=1
  echo "$&ready_s" > ready_{$shift}.txt
  wrdata clk_{$shift}.txt v(clk)
end
.endc
.end
