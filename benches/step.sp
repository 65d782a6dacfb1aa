* step  small-signal step response after calibration
* ----------------------------------------------------------------------------
* step.sp  overshoot of a small input step
* ----------------------------------------------------------------------------
* The overshoot is referred to |S21| at 100 MHz from the same session,
* because below 3 MHz the global loop opens and the response creeps up.

.param vdd=1.8
.include include/fixture.sp

.control
set search_watch = "@m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[delvto]"
.endc
.include include/search.ctl

.control
set fwd_file = cal_fwd.raw
set rev_file = cal_rev.raw
.endc
.include include/twoport.ctl

* 10 mV open-circuit step with a 20 ps edge
.control
let step_v = 0.01
print step_v
alter @vport1[pulse] = [ 0 0.01 0.1n 20p 20p 10n 20n ]
tran 2p 2n
write step.raw v(p2)
.endc
.end
