* wire_check_garbled.spice  bridge with one resistor line cut short
.subckt bridge a b
R0 a c 1
R1 a d
R2 c b 2
R3 d b 1
R4 c d 1
.ends
