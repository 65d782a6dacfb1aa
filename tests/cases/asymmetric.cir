* asymmetric  active two-port whose input and output match differ
* ----------------------------------------------------------------------------
* asymmetric.cir  test network for the sparams figures
* ----------------------------------------------------------------------------
* Values are mirrored in tests/test_figures.py, which solves the same network
* by hand. The 1 nF input coupling spoils S11 below 10 MHz, so a match band
* that starts lower reads a worse S11. The sweep is the benches' own.

vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
rport1 s1 p1 50
rport2 s2 p2 50

cin     p1 a 1n
rin     a 0 60
gm      0 p2 a 0 40m
rout    p2 0 150
cout    p2 0 1p
rbridge p2 a 2k

.control
set num_threads=1
alter @vport1[acmag] = 2
ac dec 40 100k 10g
write cal_fwd.raw v(p1) v(p2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac dec 40 100k 10g
write cal_rev.raw v(p1) v(p2)
.endc
.end
