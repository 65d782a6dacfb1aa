* late_peak  step response whose only peak lies in the plateau's window
* ----------------------------------------------------------------------------
* late_peak.cir  test response for the step figures
* ----------------------------------------------------------------------------
* The output settles to a gain of 4 within 0.1 ns. From 2 ns it follows one
* period of a cosine of 0.5% about that gain, highest at 3 ns. Over the
* second half of the window (2 to 4 ns) the cosine has no mean and no slope,
* so the fitted plateau is the gain of 4 and the overshoot is 0.5%, all of
* it in the tail.

.param gain=4 ripple=0.005

vport1 s1 0 dc 0 pulse(0 0.01 0 1p 1p 10n 20n)
rport1 s1 p1 50
rin    p1 0 50
bout   p2 0 v = {gain} * v(p1) * (time < 2n ? 1 - exp(-time / 10p) : 1 + {ripple} * cos(6.283185307179586 * (time - 3n) / 2n))
rport2 p2 0 50

.control
set num_threads=1
let step_v = 0.01
print step_v
tran 1p 4n 0 2p
write step.raw v(p2)
.endc
.end
