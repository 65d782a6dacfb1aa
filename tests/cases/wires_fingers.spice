* wires_fingers  extracted-style core with devices split by finger
.subckt gotrim_core VDD VSS IN OUT
+ VBN
X0 x1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 VSS IN x1 VSS sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X2 x1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33
+ as=0.66 ps=4.33 w=4 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 xb VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X5 VSS VBN xb VSS sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X6 OUT d1 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X7 s2 d1 OUT VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X8 s2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.98
X9 VSS s2 VSS sky130_fd_pr__res_high_po_5p73 l=1.98
X10 f1 s2 sky130_fd_pr__cap_mim_m3_2 l=30 w=30
X11 f1 s2 sky130_fd_pr__cap_mim_m3_2 l=30 w=30
X12 f1 IN VSS sky130_fd_pr__res_high_po_5p73 l=1.6
Cw0 IN VSS 3.6e-14
Cw1 s2 VSS 1e-15
Rfloat0 net_462_685 0 1e15
.ends gotrim_core
.subckt gotrim_dac VDD VSS IB
X0 IB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gotrim_dac
