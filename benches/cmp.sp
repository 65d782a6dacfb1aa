* cmp  comparator threshold after either previous decision
* ----------------------------------------------------------------------------
* cmp.sp  comparator threshold, decision time and preamplifier headroom
* ----------------------------------------------------------------------------
* The inputs see the sensor's own source networks (R_sense's two units in
* parallel on SNS, the four-unit TAP string on TAP, 1 pF of MIM from each to
* VDD). Ideal Thevenin sources behind the resistors hold both at VDD - 0.2 V,
* the sensor's drop near its trip. The difference is applied on SNS alone,
* since a code step moves SNS and leaves TAP.

.param vdd=1.8

.control
set num_threads=1
.endc

xdut vdd 0 sns tap clk en out gotrim_cmp

* supply and enable
vsupply vdd    0 {vdd}
ven     enable 0 {vdd}
ren     enable en 1k

* TAP: the string's five units from VDD - 0.2 V
vtapcm tapth  vdd  -0.2
xrt0   tt1    tapth 0 sky130_fd_pr__res_high_po_1p41 L=9.65
xrt1   tt2    tt1   0 sky130_fd_pr__res_high_po_1p41 L=9.65
xrt2   tt3    tt2   0 sky130_fd_pr__res_high_po_1p41 L=9.65
xrt3   tt4    tt3   0 sky130_fd_pr__res_high_po_1p41 L=9.65
xrt4   tap    tt4   0 sky130_fd_pr__res_high_po_1p41 L=9.65
xctap  tap   vdd  sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* SNS: R_sense from VDD - 0.2 V plus the history step and the trial difference
vsnscm snscm  vdd    -0.2
vhist  snsh   snscm  pulse(0.05 0 62n 1n 1n 1 2)
vtrial snsth  snsh   0
xrs0   sns    snsth  0 sky130_fd_pr__res_high_po_5p73 L=3.75
xrs1   sns    snsth  0 sky130_fd_pr__res_high_po_5p73 L=3.75
xcsns  sns    vdd   sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* 10 MHz clock with 0.5 ns edges through 50 Ohm: history at 10 ns, trial at 110 ns
vclock clock 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock clock clk 50

* logic input that reads the decision
cout out 0 10f

.nodeset v(xdut.q)=0

.control
let supply = @vsupply[dc]
set supply = "$&supply"
let half = $supply / 2
set half = "$&half"
set failed = 0

* ============================================================================
* Preamplifier operating point
* ============================================================================

alter @vhist[pulse] = [ 0 0 62n 1n 1n 1 2 ]
op
let margins = vector(4)
let margins[0] = @m.xdut.xmaip.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmaip.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdut.xmain.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmain.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdut.xmat.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmat.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdut.xmad.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmad.msky130_fd_pr__nfet_01v8[vdsat]
let preamp_sat_margin_mv = 1000 * vecmin(margins)
let preamp_tail_ua = 1e6 * @m.xdut.xmat.msky130_fd_pr__nfet_01v8[id]
let preamp_out_cm_v = (v(xdut.op) + v(xdut.on)) / 2
print preamp_sat_margin_mv preamp_tail_ua preamp_out_cm_v

* gain from two operating points 2 mV apart
alter vtrial dc = 1m
op
let high_side = v(xdut.op) - v(xdut.on)
set high_side = "$&high_side"
alter vtrial dc = -1m
op
let preamp_gain = ($high_side - (v(xdut.op) - v(xdut.on))) / 2m
print preamp_gain

* off with EN low
alter vtrial dc = 0
alter ven dc = 0
op
let preamp_off_na = 1e9 * abs(@m.xdut.xmat.msky130_fd_pr__nfet_01v8[id])
print preamp_off_na
alter ven dc = $supply

* ============================================================================
* Threshold by bisection, after a 1 and after a 0
* ============================================================================

* Each trial is one transient: a history clock at +-50 mV, then the trial
* clock at the trial difference. Fourteen halvings of +-8 mV leave 1 uV.
* Loop state is kept in variables, since every analysis opens a new plot.
foreach history 0.05 -0.05
  alter @vhist[pulse] = [ $history 0 62n 1n 1n 1 2 ]
  set low = -8m
  set high = 8m
  set halving = 0
  while $halving < 14
    let trial = ($low + $high) / 2
    set trial = "$&trial"
    alter vtrial dc = $trial
    tran 0.1n 160n 0 0.1n
    meas tran history_out find v(out) at=58n
    meas tran trial_out find v(out) at=158n

    * previous decision as forced, and both decisions at a rail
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

    if trial_out > $half
      set high = $trial
    else
      set low = $trial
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

let offset_after_one_mv = 1000 * $after_one
let offset_after_zero_mv = 1000 * $after_zero
let offset_mv = abs(offset_after_one_mv)
if abs(offset_after_zero_mv) > offset_mv
  let offset_mv = abs(offset_after_zero_mv)
end
if $failed = 1
  let offset_mv = 1000
end
print offset_after_one_mv offset_after_zero_mv offset_mv
set offset_mv = "$&offset_mv"

* ============================================================================
* Decision time at 0.5 mV of overdrive
* ============================================================================

* rising output after a 0
alter @vhist[pulse] = [ -0.05 0 62n 1n 1n 1 2 ]
let trial = $after_zero + 0.5m
alter vtrial dc = $&trial
tran 0.1n 160n 0 0.1n
meas tran rise_time trig v(clk) val=$half rise=2 targ v(out) val=$half rise=1
set rise_time = "$&rise_time"

* falling output after a 1
alter @vhist[pulse] = [ 0.05 0 62n 1n 1n 1 2 ]
let trial = $after_one - 0.5m
alter vtrial dc = $&trial
tran 0.1n 160n 0 0.1n
meas tran fall_time trig v(clk) val=$half rise=2 targ v(out) val=$half fall=1

let decision_ns = 1e9 * $rise_time
if fall_time > $rise_time
  let decision_ns = 1e9 * fall_time
end
print decision_ns
.endc
.end
