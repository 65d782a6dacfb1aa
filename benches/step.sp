* step  small-signal step response after calibration
* ----------------------------------------------------------------------------
* step.sp  overshoot of a small input step
* ----------------------------------------------------------------------------
* Below 3 MHz the global loop opens and the response creeps up for hundreds
* of nanoseconds, so the post script fits the plateau of the fast poles over
* the second half of the window and prints the creep apart.

.param vdd=1.8
.include include/fixture.sp

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include include/search.ctl

* 10 mV open-circuit step with a 20 ps edge
.control
let step_v = 0.01
print step_v
alter @vport1[pulse] = [ 0 $&step_v 0.1n 20p 20p 10n 20n ]
tran 2p 4n
write step.raw v(p2)
.endc
.end
