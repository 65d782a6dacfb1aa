* drift  S21 at the corner temperature after a 27 C calibration
* ----------------------------------------------------------------------------
* drift.sp  calibrate at 27 C, then measure at the corner temperature
* ----------------------------------------------------------------------------

.param vdd=1.8
.include include/fixture.sp

.control
set corner_temp = $temp
option temp = 27
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include include/search.ctl

.control
set fwd_file = cal_fwd.raw
set rev_file = cal_rev.raw
.endc
.include include/twoport.ctl

.control
option temp = $corner_temp
set fwd_file = corner_fwd.raw
set rev_file = corner_rev.raw
.endc
.include include/twoport.ctl
.end
