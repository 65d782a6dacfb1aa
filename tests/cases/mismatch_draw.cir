* mismatch_draw  a sample's drawn threshold through alter, alterparam and reset
* ----------------------------------------------------------------------------
* mismatch_draw.cir  one mismatch sample kept through a trim search
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=7
.param width=4

xm1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd d 0 1
vg g 0 dc 0.7

.control
set num_threads=1
op
let first = @m.xm1.msky130_fd_pr__nfet_01v8[delvto]
echo "drawn_start = $&first"
alter vg dc = 0.75
op
let second = @m.xm1.msky130_fd_pr__nfet_01v8[delvto]
echo "drawn_after_alter = $&second"
alterparam width = 4.0
reset
op
let third = @m.xm1.msky130_fd_pr__nfet_01v8[delvto]
echo "drawn_after_reset = $&third"
let other = @m.xm2.msky130_fd_pr__nfet_01v8[delvto]
echo "drawn_other = $&other"
.endc
.end
