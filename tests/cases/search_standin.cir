* search standin  the calibration search on a stand-in for the block
* The comparator output follows an RC from a level that is high below code
* 11 and low from it, so the search settles on code 10. The watched device
* is the RC's resistor.

vsupply vdd 0 1.8
ven     en  0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vclock clock 0 pulse(0 1.8 10n 0.5n 0.5n 49.5n 100n)
rclock clock 0 1k

* code in volts, 0.1 V a code step, against 1.05 V
bcode level 0 v = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / 18
bdecide drive 0 v = v(level) < 1.05 ? 1.8 : 0
rlag drive cmp 1k
clag cmp 0 1p

.control
set search_watch = "@rlag[resistance]"
.endc
.include SEARCH
.end
