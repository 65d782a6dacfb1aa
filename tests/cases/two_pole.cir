* two_pole  known two-pole active network between 50-ohm ports
* ----------------------------------------------------------------------------
* two_pole.cir  test network for the S-parameter measurement
* ----------------------------------------------------------------------------
* Values are mirrored in tests/test_twoport.py, which solves the same network
* by hand. A 10 kOhm bridge gives a small reverse path, so S12 differs from S21.

vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
rport1 s1 p1 50
rport2 s2 p2 50

rin  p1 0 100
g1   0 a p1 0 10m
ra   a 0 1k
ca   a 0 1p
g2   0 p2 a 0 10m
rout p2 0 100
cout p2 0 0.5p
rbridge p1 p2 10k

.control
set num_threads=1
alter @vport1[acmag] = 2
ac dec 100 10meg 10g
write two_pole_fwd.raw v(p1) v(p2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac dec 100 10meg 10g
write two_pole_rev.raw v(p1) v(p2)
.endc
.end
