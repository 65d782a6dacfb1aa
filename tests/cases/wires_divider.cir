* wires_divider  resistive core for the track-resistance rewrite
* ----------------------------------------------------------------------------
* wires_divider.cir  known-answer case of the wires rewrite
* ----------------------------------------------------------------------------
* The kit resistor is a plain 1 kOhm a micron of length here, so the deck
* needs no models. RBOT is split into two fingers of 2 kOhm, one reversed, as
* an extraction gives them. 1 V over 1 kOhm and 1 kOhm gives v(mid) = 0.5 V;
* 500 Ohm in series with both fingers at their VSS end gives 0.6 V, and
* v(xdut.vss_bot) = 0.2 V.

.subckt sky130_fd_pr__res_high_po_5p73 a b body l=1
r0 a b {1k * l}
.ends sky130_fd_pr__res_high_po_5p73

.subckt gotrim_core VDD VSS MID
X0 VDD MID VSS sky130_fd_pr__res_high_po_5p73 l=1
X1 MID VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
X2 VSS MID VSS
+ sky130_fd_pr__res_high_po_5p73 l=2
Cw0 MID VSS 1e-15
.ends gotrim_core

.subckt gotrim_spare VDD VSS MID
X0 VDD MID VSS sky130_fd_pr__res_high_po_5p73 l=1
X1 MID VSS VSS sky130_fd_pr__res_high_po_5p73 l=1
.ends gotrim_spare

vsupply vdd 0 1
xdut vdd 0 mid gotrim_core

.control
set num_threads=1
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
