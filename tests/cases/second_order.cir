* second_order  step through a known second-order low-pass
* ----------------------------------------------------------------------------
* second_order.cir  test network for the step figures
* ----------------------------------------------------------------------------
* A matched input, a noiseless gain of 4 and a series RLC of damping 0.4 at
* 3 GHz. Its overshoot is exp(-pi zeta / sqrt(1 - zeta^2)) = 25.38%.

.param zeta=0.4 fnat=3e9 lser=1e-9 gain=4
.param cser={1 / ((6.283185307179586 * fnat) * (6.283185307179586 * fnat) * lser)}
.param rser={2 * zeta * sqrt(lser / cser)}

vport1 s1 0 dc 0 pulse(0 0.01 0.1n 2p 2p 10n 20n)
rport1 s1 p1 50
rin    p1 0 50
egain  x 0 p1 0 {gain}
rser   x y {rser}
lser   y z {lser}
cser   z 0 {cser}
ebuf   p2 0 z 0 1
rport2 p2 0 50

.control
set num_threads=1
let step_v = 0.01
print step_v
tran 1p 4n
write step.raw v(p2)
.endc
.end
