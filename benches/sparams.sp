* sparams  calibration search, then two-port S-parameters
* ----------------------------------------------------------------------------
* sparams.sp  S-parameters at the calibrated and mid-scale codes
* ----------------------------------------------------------------------------

.param vdd=1.8
.include include/fixture.sp

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include include/search.ctl

* calibrated code
.control
set fwd_file = cal_fwd.raw
set rev_file = cal_rev.raw
.endc
.include include/twoport.ctl

* mid-scale code 16, not calibrated
.control
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $supply
set fwd_file = mid_fwd.raw
set rev_file = mid_rev.raw
.endc
.include include/twoport.ctl
.end
