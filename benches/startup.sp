* startup  core bias after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias after a 1 us supply ramp against a run without the ramp
* ----------------------------------------------------------------------------
* startup_us is the time from the supply reaching 1.62 V until VBN, VCAS and
* the pfet sources' gate drive stay within 1% of their settled values. VB2
* is left out: it then follows IN, which settles through the coupling
* capacitor and not through the bias.
* The code is mid-scale 16 and the sensor is off. The ports are coupled
* through 1 nF in place of the analyser's 1 uF blocks, which would take far
* longer to charge than the ramp bench runs.
*
* The comparator clock draws supply current at every edge, so the reference
* is a transient from the operating point at full supply under the same
* clock, averaged over the same window, and not the operating point itself.

.param vdd=1.8
.include include/fixture.sp

.control
let supply = @vsupply[dc]
alter vb4 dc = $&supply
alter cblock1 = 1n
alter cblock2 = 1n

* reference: full supply from the operating point, same clock
tran 1n 6u
meas tran current_ref avg i(vsupply) from=5.5u to=6u
meas tran vbn_ref avg v(xdut.vbn) from=5.5u to=6u
set current_ref = "$&current_ref"
set vbn_ref = "$&vbn_ref"

* supply and reference current ramped from zero
alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @iref[pwl] = [ 0 0 1u 20u ]
tran 1n 6u
meas tran current_ramp avg i(vsupply) from=5.5u to=6u
meas tran vbn_ramp avg v(xdut.vbn) from=5.5u to=6u

* start-up time, from the ramp's own slope since a crossing at its end is
* not found at 1.62 V
let t_supply = 1e-6 * 1.62 / supply
let t_settled = t_supply
let gate_drive = v(vdd) - v(xdut.xcore.gp)
let bias_vbn = v(xdut.vbn)
let bias_vcas = v(xdut.vcas)
let last_point = length(time) - 1
foreach node bias_vbn bias_vcas gate_drive
  let signal = $node
  let final = signal[last_point]
  let tolerance = 0.01 * abs(final)
  let outside = (abs(signal - final) gt tolerance)
  let last = vecmax(time * outside)
  if last > t_settled
    let t_settled = last
  end
end
let startup_us = 1e6 * (t_settled - t_supply)
print startup_us

let current_error = abs(current_ramp - $current_ref) / abs($current_ref)
let vbn_error = abs(vbn_ramp - $vbn_ref) / $vbn_ref
let bias_error_pct = 100 * current_error
if vbn_error > current_error
  let bias_error_pct = 100 * vbn_error
end
let current_ma = -1000 * $current_ref
let vbn_ref = $vbn_ref
print current_ma vbn_ref vbn_ramp
print bias_error_pct
.endc
.end
