* attenuator  matched 6 dB resistive T attenuator
* ----------------------------------------------------------------------------
* attenuator.cir  test network for the noise figure
* ----------------------------------------------------------------------------
* At its physical temperature T a matched attenuator of loss L has
* F = 1 + (L - 1) T / 290 K. Arms of 16.61 Ohm and a 66.93 Ohm shunt give
* 6.0 dB between 50-ohm ports.

vport1 s1 0 dc 0 ac 0
rport1 s1 p1 50
rarm1  p1 m 16.6137
rshunt m 0 66.9310
rarm2  m p2 16.6137
rport2 p2 0 50

.control
set num_threads=1
alter @rport2[noisy] = 0
noise v(p2) vport1 dec 20 100meg 2g 1
setplot previous
write noise.raw all
.endc
.end
