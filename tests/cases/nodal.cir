* nodal  low-frequency small-signal model of the core
* ----------------------------------------------------------------------------
* nodal.cir  controlled-source copy of gotrim.hand's nodal network
* ----------------------------------------------------------------------------
* Values are mirrored p1 tests/test_figures.py. Cf1 is a short and Cs2 is
* open, as p1 the hand solution, and M2's bulk is on VSS.

vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
rport1 s1 p1 50
rport2 s2 p2 50

rf1   p1   sm2  185
rbias p1   0    700
rf2   p2   d1   406
rgo1  d1   0    1k
rgout p2   0    2k
rs2   sm2  0    18.5
rgo2  p2   sm2  500
gm1   d1   0    p1   0    40m
gm2   p2   sm2  d1   sm2  80m
gmb2  p2   sm2  0    sm2  10m

.control
set num_threads=1
alter @vport1[acmag] = 2
ac lin 3 1meg 3meg
write nodal_fwd.raw v(p1) v(p2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac lin 3 1meg 3meg
write nodal_rev.raw v(p1) v(p2)
.endc
.end
