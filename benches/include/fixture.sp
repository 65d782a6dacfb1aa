* ----------------------------------------------------------------------------
* fixture.sp  gain block with its bench sources and ports
* ----------------------------------------------------------------------------

.include ../../spice/gotrim.spice

xdut vdd 0 in out iref clk d0 d1 d2 d3 d4 en cmp gotrim

.include sources.sp
