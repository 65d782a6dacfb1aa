* ----------------------------------------------------------------------------
* oppoint.ctl  operating-point figures at the calibrated code
* ----------------------------------------------------------------------------
* Saturation margin is |Vds| - |Vdsat| of every DC-biased device, echoed as
* "sat NAME MARGIN". The core's devices are named by benches/oppoint.py from
* their connections, since the extracted netlist numbers them afresh.
* Switches are left out, because they pass their current at any Vds:
*   xdac   XMI1P/N, XMI2P/N (bit inverters), XMGP/N, XMXP/N (cascode gate
*          steering), XMX0..4 (dump of a bit that is off)
*   sensor XMEN1P/N, XMEN2P/N (enable inverters), XMTGN/P (VCAS pass gate),
*          XMCOFF, XMNOFF, XMNOFC (pull-downs), XMCG (gate at VDD, passes
*          I_A - I_B into R_sense)
* A bit's XMS and XMC are counted only while the bit is on, since an off
* unit's cascode is held off with its gate at VDD.

* ============================================================================
* Sensor running
* ============================================================================

.control
alter ven dc = $supply
op

* divider and gate placement
let into_vbn = @r.xdut.xsensor.xrgb.x0.rbody[i] - @r.xdut.xsensor.xrga.x0.rbody[i]
let divider_into_vbn_ua = 1e6 * abs(into_vbn)
let gate_mid_offset_mv = 1000 * ((v(xdut.xsensor.ga) + v(xdut.xsensor.gb)) / 2 - v(xdut.vbn))
print divider_into_vbn_ua gate_mid_offset_mv

* replica pair: secant gm against the replicas' own mean gm
let id_a = @m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[id]
let id_b = @m.xdut.xsensor.xmrb.msky130_fd_pr__nfet_01v8[id]
let gm_a = @m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[gm]
let gm_b = @m.xdut.xsensor.xmrb.msky130_fd_pr__nfet_01v8[gm]
let step_v = v(xdut.xsensor.ga) - v(xdut.xsensor.gb)
let replica_gm_error_pct = 100 * ((id_a - id_b) / step_v / ((gm_a + gm_b) / 2) - 1)

* current delivered into R_sense against I_A - I_B
let i_sense = abs(@r.xdut.xsensor.xrs0.x0.rbody[i]) + abs(@r.xdut.xsensor.xrs2.x0.rbody[i])
let sense_current_error_pct = 100 * (i_sense / (id_a - id_b) - 1)
print replica_gm_error_pct sense_current_error_pct

* mean drain of the replica pair against MB's drain, and the pair's spread
let drain_mid_offset_mv = 1000 * ((v(xdut.xsensor.sa) + v(xdut.xsensor.sb)) / 2 - v(xdut.xcore.xb))
let drain_pair_spread_mv = 1000 * (v(xdut.xsensor.sa) - v(xdut.xsensor.sb))
print drain_mid_offset_mv drain_pair_spread_mv

* saturation of the sensor and of the DAC's divider branch
foreach dev xdut.xsensor.xmra xdut.xsensor.xmrca xdut.xsensor.xmrb xdut.xsensor.xmrcb xdut.xsensor.xmns xdut.xsensor.xmnsc xdut.xsensor.xmnr xdut.xsensor.xmnrc xdut.xsensor.xmnd xdut.xsensor.xmndc xdut.xsensor.xmnv
  let marg = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sat $dev $&marg"
end
foreach dev xdut.xsensor.xmpa xdut.xsensor.xmpca xdut.xsensor.xmpb xdut.xsensor.xmpcb xdut.xsensor.xmps xdut.xsensor.xmpsc xdut.xsensor.xmpr xdut.xsensor.xmprc xdut.xsensor.xmpv xdut.xdac.xmsd xdut.xdac.xmcd
  let marg = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "sat $dev $&marg"
end
alter ven dc = 0
.endc

* ============================================================================
* Calibration done
* ============================================================================

.control
op

* drain headroom
let headroom_d1_v = $supply - v(xdut.xcore.d1)
let headroom_out_v = $supply - v(out)
let headroom_vb2_v = $supply - v(xdut.xcore.vb2)
print headroom_d1_v headroom_out_v headroom_vb2_v

* saturation of the DAC
foreach dev xdut.xdac.xmr1 xdut.xdac.xmr2 xdut.xdac.xmsf xdut.xdac.xmcf
  let marg = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "sat $dev $&marg"
end
foreach bit 0 1 2 3 4
  let level = v(d$bit)
  if level > 0.5 * $supply
    foreach dev xdut.xdac.xms$bit xdut.xdac.xmc$bit
      let marg = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      echo "sat $dev $&marg"
    end
  end
end
.endc
