* ----------------------------------------------------------------------------
* oppoint.ctl  operating-point figures at the calibrated code
* ----------------------------------------------------------------------------
* Saturation margin is |Vds| - |Vdsat| of every DC-biased device, echoed as
* "sat NAME MARGIN". The core's devices are named by benches/oppoint.py from
* their connections, since the extracted netlist numbers them afresh.
* Switches are left out, because they pass their current at any Vds:
*   xdac   XMI1P/N, XMI2P/N (bit inverters), XMGP/N, XMXP/N (cascode gate
*          steering), XMX0..4 (dump of a bit that is off)
*   sensor XMEN1P/N, XMEN2P/N (enable inverters), XMTGN/P (replica
*          cascode gate), XMCOFF, XMNOFF, XMNOFC (pull-downs), XMCG (gate at
*          VDD, passes I_A - I_B into R_sense)
* The replica pair and its cascodes sit in the core, so benches/oppoint.py
* probes them by their connections while the sensor runs.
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
let gate_mid_offset_mv = 1000 * ((v(xdut.rgp) + v(xdut.rgn)) / 2 - v(xdut.vbn))
print divider_into_vbn_ua gate_mid_offset_mv

* saturation of the sensor and of the DAC's divider branch
foreach dev xdut.xsensor.xmns xdut.xsensor.xmnsc xdut.xsensor.xmnr xdut.xsensor.xmnrc xdut.xsensor.xmnd xdut.xsensor.xmndc xdut.xsensor.xmnv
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
