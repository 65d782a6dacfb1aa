* divider written as an ASCII raw file
* ----------------------------------------------------------------------------
* divider_ascii.cir  test input for the raw-file reader's ASCII path
* ----------------------------------------------------------------------------
* 1 V across 3 kOhm over 1 kOhm: v(b) is 0.25 V and i(v1) is -0.25 mA.

v1 a 0 dc 1
r1 a b 3k
r2 b 0 1k

.control
set num_threads=1
set filetype=ascii
op
write divider_ascii.raw v(a) v(b) i(v1)
.endc
.end
