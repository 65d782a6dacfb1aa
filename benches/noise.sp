* noise  noise figure after calibration
* ----------------------------------------------------------------------------
* noise.sp  noise figure and its largest contributors
* ----------------------------------------------------------------------------

.param vdd=1.8
.include include/fixture.sp

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include include/search.ctl

* The output termination is made noiseless, as the noise figure counts
* only what the block adds to the source's noise. One point per summary
* keeps every device's own output noise in the spectrum plot.
.control
alter @rport2[noisy] = 0
noise v(p2) vport1 dec 20 100meg 2g 1
setplot previous
write noise.raw all
.endc
.end
