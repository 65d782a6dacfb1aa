* ----------------------------------------------------------------------------
* oppoint.ctl  operating-point figures at the calibrated code
* ----------------------------------------------------------------------------

* sensor running
.control
alter ven dc = $supply
op
let into_vbn = @r.xdut.xsensor.xrgb.x0.rbody[i] - @r.xdut.xsensor.xrga.x0.rbody[i]
let divider_into_vbn_ua = 1e6 * abs(into_vbn)
let gate_mid_offset_mv = 1000 * ((v(xdut.xsensor.ga) + v(xdut.xsensor.gb)) / 2 - v(xdut.vbn))
print divider_into_vbn_ua gate_mid_offset_mv
* least saturation margin (Vds - Vdsat) of the replicas and their cascodes
let margins = vector(4)
let margins[0] = @m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdut.xsensor.xmrca.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmrca.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdut.xsensor.xmrb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmrb.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdut.xsensor.xmrcb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmrcb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sensor = vecmin(margins)
* mean drain of the replica pair against MB's drain, and the pair's spread
let drain_mid_offset_mv = 1000 * ((v(xdut.xsensor.sa) + v(xdut.xsensor.sb)) / 2 - v(xdut.xcore.xb))
let drain_pair_spread_mv = 1000 * (v(xdut.xsensor.sa) - v(xdut.xsensor.sb))
print drain_mid_offset_mv drain_pair_spread_mv
set sensor_margin = "$&sat_sensor"
alter ven dc = 0
.endc

* calibration done
.control
op
let id_m1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let id_mb = @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[id]
let id_i1 = abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_01v8[id])
let m1_mirror_ratio = id_m1 / (10 * id_mb)
let rf2_current_pct = 100 * (id_i1 - id_m1) / id_m1
let headroom_d1_v = $supply - v(xdut.xcore.d1)
let headroom_out_v = $supply - v(out)
let headroom_vb2_v = $supply - v(xdut.xcore.vb2)
print m1_mirror_ratio rf2_current_pct headroom_d1_v headroom_out_v headroom_vb2_v
* least saturation margin of M1, MB, MB2 and their cascodes, and of the replicas
let margins = vector(7)
let margins[0] = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
let margins[4] = @m.xdut.xcore.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[5] = @m.xdut.xcore.xmcb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcb2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[6] = $sensor_margin
let sat_margin_mv = 1000 * vecmin(margins)
print sat_margin_mv

* small-signal values for the hand solution
let gm1_s = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm2_s = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[gm]
let gmb2_s = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let go2_s = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[gds]
let rf1_ohm = @r.xdut.xcore.xrf1.x0.rbody[resistance] + @r.xdut.xcore.xrf1.x0.rhead[resistance]
let rf2_ohm = @r.xdut.xcore.xrf2.x0.rbody[resistance] + @r.xdut.xcore.xrf2.x0.rhead[resistance]
let rs2_ohm = (@r.xdut.xcore.xrs2_0.x0.rbody[resistance] + @r.xdut.xcore.xrs2_0.x0.rhead[resistance]) / 10
let rbias_ohm = @r.xdut.xcore.xrb.x0.rbody[resistance] + @r.xdut.xcore.xrb.x0.rhead[resistance]
print gm1_s gm2_s gmb2_s go2_s rf1_ohm rf2_ohm rs2_ohm rbias_ohm
.endc
