* cmp  comparator threshold in place at the calibrated code
* ----------------------------------------------------------------------------
* cmp.sp  comparator threshold, kick and preamplifier rails in place
* ----------------------------------------------------------------------------
* The comparator must see the sensor's own SNS and TAP, with the kick that
* returns through TAP's cascode and the replica gates, so the whole block is
* held at its searched code with EN high. Every threshold is referred to
* SNS - TAP at the operating point, so a comparator without kick reads zero.

.param vdd=1.8

* Top level of spice/gotrim.spice with the difference source added. The
* fixture's sources are included without fixture.sp itself, which places
* the plain top level as xdut. The instance names are kept, so the search's
* probes resolve under xdut as they do there.
.subckt gotrim_sensed VDD VSS IN OUT IREF CLK D0 D1 D2 D3 D4 EN CMP
xdac    VDD VSS IREF D0 D1 D2 D3 D4 VBN IDIV                  gotrim_dac
xcore   VDD VSS IN OUT VBN VCAS RGP RGN RDP RDN RCG           gotrim_core
xsensor VDD VSS VBN VCAS IDIV EN RDP RDN RGP RGN RCG SNS TAP  gotrim_sensor
vdiff   INP SNS pulse(0 0 62n 1n 1n 1 2)
xcmp    VDD VSS INP TAP CLK EN CMP                            gotrim_cmp
.ends gotrim_sensed

xdut vdd 0 in out iref clk d0 d1 d2 d3 d4 en cmp gotrim_sensed
.include include/sources.sp

* ============================================================================
* Calibration search
* ============================================================================

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include include/search.ctl

.control
let supply = @vsupply[dc]
set supply = "$&supply"
let half = $supply / 2
set half = "$&half"
set failed = 0
alter ven dc = $supply

* ============================================================================
* Operating point at the code
* ============================================================================

op
let difference = v(xdut.sns) - v(xdut.tap)
set difference = "$&difference"
let code = $code
let sns_tap_mv = 1000 * $difference
print code sns_tap_mv

* preamplifier at a balanced input
let balance = 0 - $difference
alter @v.xdut.vdiff[pulse] = [ $&balance 0 62n 1n 1n 1 2 ]
op
let margins = vector(4)
let margins[0] = @m.xdut.xcmp.xmaip.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmp.xmaip.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdut.xcmp.xmain.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmp.xmain.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdut.xcmp.xmat.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmp.xmat.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdut.xcmp.xmad.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmp.xmad.msky130_fd_pr__nfet_01v8[vdsat]
let preamp_sat_margin_mv = 1000 * vecmin(margins)
let preamp_tail_ua = 1e6 * @m.xdut.xcmp.xmat.msky130_fd_pr__nfet_01v8[id]
let preamp_out_cm_v = (v(xdut.xcmp.op) + v(xdut.xcmp.on)) / 2
print preamp_sat_margin_mv preamp_tail_ua preamp_out_cm_v

* gain from two operating points 2 mV apart
let above = 1m - $difference
alter @v.xdut.vdiff[pulse] = [ $&above 0 62n 1n 1n 1 2 ]
op
let high_side = v(xdut.xcmp.op) - v(xdut.xcmp.on)
set high_side = "$&high_side"
let below = -1m - $difference
alter @v.xdut.vdiff[pulse] = [ $&below 0 62n 1n 1n 1 2 ]
op
let preamp_gain = ($high_side - (v(xdut.xcmp.op) - v(xdut.xcmp.on))) / 2m
print preamp_gain

* ============================================================================
* Threshold, kick and rails after a 1 and after a 0
* ============================================================================

* Each transient is a history clock at 10 ns, forced by +-50 mV, then the
* trial clock at 110 ns. It runs on to 180 ns to take in the trial clock's
* falling edge, where the preamplifier's outputs are kicked hardest. Twelve
* halvings of +-8 mV leave 4 uV, and one more run per history, 0.5 mV past
* the threshold, gives the decision time. Loop state is kept in variables,
* since every analysis opens a new plot.
* Every transient is bounded by a count of accepted time points, ten times
* the about 2000 that one takes, and one that stops at the bound ends the run.
set points = 20000
stop after $points
save clk cmp xdut.sns xdut.tap xdut.xcmp.op xdut.xcmp.on

set preamp_high = 0
set preamp_low = $supply
set kick_sns_largest = 0
set kick_tap_largest = 0

foreach history 0.05 -0.05
  set low = -8m
  set high = 8m
  set halving = 0
  while $halving < 13

    * trial difference, referred to SNS - TAP
    if $halving < 12
      let trial = ($low + $high) / 2
    else
      let trial = ($low + $high) / 2 - 0.5m
      if $history < 0
        let trial = ($low + $high) / 2 + 0.5m
      end
    end
    set trial = "$&trial"
    let source_history = $history - $difference
    let source_trial = $trial - $difference
    alter @v.xdut.vdiff[pulse] = [ $&source_history $&source_trial 62n 1n 1n 1 2 ]

    tran 0.1n 180n 0 0.1n
    let reached = time[length(time) - 1]
    if reached < 179.9n
      echo "Error: transient at history $history V and trial $trial V stopped at its bound of $points time points, at $&reached s"
      quit 1
    end

    * both decisions at a rail, the history as forced
    meas tran history_out find v(cmp) at=58n
    meas tran trial_out find v(cmp) at=158n
    let wrong = 0
    if $history > 0
      if history_out < 0.9 * $supply
        let wrong = 1
      end
    else
      if history_out > 0.1 * $supply
        let wrong = 1
      end
    end
    if wrong = 1
      echo "Error: history clock at $history V gave $&history_out V"
      set failed = 1
    end
    if trial_out > 0.1 * $supply
      if trial_out < 0.9 * $supply
        echo "Error: trial at $trial V gave $&trial_out V, not a rail"
        set failed = 1
      end
    end

    * preamplifier outputs over the whole transient
    meas tran top_p max v(xdut.xcmp.op)
    meas tran top_n max v(xdut.xcmp.on)
    meas tran bottom_p min v(xdut.xcmp.op)
    meas tran bottom_n min v(xdut.xcmp.on)
    if top_p > $preamp_high
      set preamp_high = "$&top_p"
    end
    if top_n > $preamp_high
      set preamp_high = "$&top_n"
    end
    if bottom_p < $preamp_low
      set preamp_low = "$&bottom_p"
    end
    if bottom_n < $preamp_low
      set preamp_low = "$&bottom_n"
    end

    * kick from just before each edge of the trial clock
    foreach node sns tap
      meas tran rise_base find v(xdut.$node) at=109.5n
      meas tran rise_top max v(xdut.$node) from=110n to=160n
      meas tran rise_bottom min v(xdut.$node) from=110n to=160n
      meas tran fall_base find v(xdut.$node) at=159.5n
      meas tran fall_top max v(xdut.$node) from=160n to=180n
      meas tran fall_bottom min v(xdut.$node) from=160n to=180n
      let swings = vector(4)
      let swings[0] = rise_top - rise_base
      let swings[1] = rise_bottom - rise_base
      let swings[2] = fall_top - fall_base
      let swings[3] = fall_bottom - fall_base
      let kick = swings[0]
      foreach index 1 2 3
        if abs(swings[$index]) > abs(kick)
          let kick = swings[$index]
        end
      end
      set kick_$node = "$&kick"
    end
    let kick_mv = 1000 * $kick_sns
    set kick_sns_now = "$&kick_mv"
    let kick_mv = 1000 * $kick_tap
    set kick_tap_now = "$&kick_mv"
    echo "run history $history trial $trial out $&trial_out kick_sns_mv $kick_sns_now kick_tap_mv $kick_tap_now"
    if abs($kick_sns_now) > abs($kick_sns_largest)
      set kick_sns_largest = $kick_sns_now
    end
    if abs($kick_tap_now) > abs($kick_tap_largest)
      set kick_tap_largest = $kick_tap_now
    end

    * bisection step, or the decision time at 0.5 mV of overdrive
    if $halving < 12
      if trial_out > $half
        set high = $trial
      else
        set low = $trial
      end
    else
      if $history > 0
        meas tran fall_time trig v(clk) val=$half rise=2 targ v(cmp) val=$half fall=1
        set fall_time = "$&fall_time"
      else
        meas tran rise_time trig v(clk) val=$half rise=2 targ v(cmp) val=$half rise=1
        set rise_time = "$&rise_time"
      end
    end

    let halving = $halving + 1
    set halving = "$&halving"
  end

  let middle = ($low + $high) / 2
  if $history > 0
    set after_one = "$&middle"
  else
    set after_zero = "$&middle"
  end
  if abs(middle) > 7.9m
    echo "Error: threshold at the edge of the bisection range"
    set failed = 1
  end
end

* ============================================================================
* Figures
* ============================================================================

let offset_after_one_mv = 1000 * $after_one
let offset_after_zero_mv = 1000 * $after_zero
let offset_mv = abs(offset_after_one_mv)
if abs(offset_after_zero_mv) > offset_mv
  let offset_mv = abs(offset_after_zero_mv)
end
if $failed = 1
  let offset_mv = 1000
end
let quarter_lsb_mv = 200 * 0.5 / (12 + $code) / 4
let offset_quarter_lsb = offset_mv / quarter_lsb_mv
print offset_after_one_mv offset_after_zero_mv offset_mv quarter_lsb_mv offset_quarter_lsb

let decision_ns = 1e9 * $rise_time
if $fall_time > $rise_time
  let decision_ns = 1e9 * $fall_time
end
print decision_ns

let kick_sns_mv = $kick_sns_largest
let kick_tap_mv = $kick_tap_largest
print kick_sns_mv kick_tap_mv

let preamp_over_vdd_mv = 1000 * ($preamp_high - $supply)
let preamp_under_vss_mv = -1000 * $preamp_low
let preamp_outside_rails_mv = 0
if preamp_over_vdd_mv > preamp_outside_rails_mv
  let preamp_outside_rails_mv = preamp_over_vdd_mv
end
if preamp_under_vss_mv > preamp_outside_rails_mv
  let preamp_outside_rails_mv = preamp_under_vss_mv
end
print preamp_over_vdd_mv preamp_under_vss_mv preamp_outside_rails_mv

* ============================================================================
* Preamplifier off with EN low
* ============================================================================

delete all
alter ven dc = 0
op
let preamp_off_na = 1e9 * abs(@m.xdut.xcmp.xmat.msky130_fd_pr__nfet_01v8[id])
print preamp_off_na
.endc
.end
