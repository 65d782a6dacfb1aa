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
let sat_ra = @m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[vdsat]
let sat_rca = @m.xdut.xsensor.xmrca.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmrca.msky130_fd_pr__nfet_01v8[vdsat]
let sat_rb = @m.xdut.xsensor.xmrb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmrb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_rcb = @m.xdut.xsensor.xmrcb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor.xmrcb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_a = (sat_ra + sat_rca - abs(sat_ra - sat_rca)) / 2
let sat_b = (sat_rb + sat_rcb - abs(sat_rb - sat_rcb)) / 2
let sat_sensor = (sat_a + sat_b - abs(sat_a - sat_b)) / 2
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
let sat_m1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mc1 = @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mb = @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mcb = @m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mb2 = @m.xdut.xcore.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mcb2 = @m.xdut.xcore.xmcb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcb2.msky130_fd_pr__nfet_01v8[vdsat]
let sat_1 = (sat_m1 + sat_mc1 - abs(sat_m1 - sat_mc1)) / 2
let sat_2 = (sat_mb + sat_mcb - abs(sat_mb - sat_mcb)) / 2
let sat_3 = (sat_mb2 + sat_mcb2 - abs(sat_mb2 - sat_mcb2)) / 2
let sat_12 = (sat_1 + sat_2 - abs(sat_1 - sat_2)) / 2
let sat_core = (sat_12 + sat_3 - abs(sat_12 - sat_3)) / 2
let sat_sensor = $sensor_margin
let sat_margin_mv = 1000 * (sat_core + sat_sensor - abs(sat_core - sat_sensor)) / 2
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
