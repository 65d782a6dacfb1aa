* wire_check_bridge.spice  unbalanced bridge, R(a, b) = 7/5 ohm
.subckt bridge a b
R0 a c 1
R1 a d 2
R2 c b 2
R3 d d.n1 0.25
R4 d.n1 b 0.75
R5 c c.t1 0
R6 c.t1 d 1
.ends
