* noise_shunt  noiseless gain behind a noisy RC shunt
* ----------------------------------------------------------------------------
* noise_shunt.cir  test network for the noise figure
* ----------------------------------------------------------------------------
* 100 Ohm in series with 3.1831 pF (100 Ohm of reactance at 500 MHz) shunts
* the input, and a noiseless voltage gain of 2 drives the output. With a
* 50 Ohm source, F = 1 + (T / 290 K) R Rs / (R^2 + X^2).

vport1 s1 0 dc 0 ac 0
rport1 s1 p1 50
rshunt p1 m 100
cshunt m 0 3.1831p
egain  p2 0 p1 0 2
rport2 p2 0 50

.control
set num_threads=1
alter @rport2[noisy] = 0
noise v(p2) vport1 dec 20 100meg 2g 1
setplot previous
write noise.raw all
.endc
.end
