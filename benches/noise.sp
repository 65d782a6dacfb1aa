* noise  noise figure after calibration
* ----------------------------------------------------------------------------
* noise.sp  input-referred noise around 500 MHz
* ----------------------------------------------------------------------------

.param vdd=1.8
.include include/fixture.sp

.control
set search_watch = "@m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[delvto]"
.endc
.include include/search.ctl

* The output termination is made noiseless, as the noise figure counts
* only what the block adds to the source's noise.
.control
alter @rport2[noisy] = 0
noise v(p2) vport1 dec 20 100meg 2g
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
