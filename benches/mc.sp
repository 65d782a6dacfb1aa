* mc  one mismatch sample: calibration search, then S21
* ----------------------------------------------------------------------------
* mc.sp  calibrated S21 of one mismatch sample
* ----------------------------------------------------------------------------
* The sample's devices are drawn once, when the netlist is read. The search
* and the final AC use alter only, so they all see the same draw.

.param vdd=1.8
.include include/fixture.sp

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include include/search.ctl

* threshold difference of the comparator's preamplifier pair in this sample
.control
let preamp_offset_mv = 1000 * (@m.xdut.xcmp.xmaip.msky130_fd_pr__nfet_01v8[delvto] - @m.xdut.xcmp.xmain.msky130_fd_pr__nfet_01v8[delvto])
print preamp_offset_mv
.endc

.control
set fwd_file = cal_fwd.raw
set rev_file = cal_rev.raw
.endc
.include include/twoport.ctl
.end
