* ----------------------------------------------------------------------------
* twoport.ctl  two AC runs, one port driven in each
* ----------------------------------------------------------------------------
* The caller names the raw files in fwd_file and rev_file.

.control
alter @vport1[acmag] = 2
ac dec 40 100k 10g
write $fwd_file v(p1) v(p2)
alter @vport1[acmag] = 0

alter @vport2[acmag] = 2
ac dec 40 100k 10g
write $rev_file v(p1) v(p2)
alter @vport2[acmag] = 0
.endc
