* startup  core bias after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias after a 1 us supply ramp against the operating point
* ----------------------------------------------------------------------------
* The supply's DC value serves the operating point, and its PWL the ramp
* from zero. The code is mid-scale 16 and the sensor is off. The ports are
* coupled through 1 nF, as in the application, because the analyser's 1 uF
* blocks would take far longer to charge than the ramp bench runs.

.param vdd=1.8
.include include/fixture.sp

.control
let supply = @vsupply[dc]
alter vb4 dc = $&supply
op
let current_op = -i(vsupply)
let vbn_op = v(xdut.vbn)
set current_op = "$&current_op"
set vbn_op = "$&vbn_op"

alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @iref[pwl] = [ 0 0 1u 20u ]
alter cblock1 = 1n
alter cblock2 = 1n
tran 1n 6u
meas tran current_ramp avg i(vsupply) from=5.5u to=6u
meas tran vbn_ramp avg v(xdut.vbn) from=5.5u to=6u
let current_error = abs(-current_ramp - $current_op) / $current_op
let vbn_error = abs(vbn_ramp - $vbn_op) / $vbn_op
let bias_error_pct = 100 * current_error
if vbn_error > current_error
  let bias_error_pct = 100 * vbn_error
end
let current_ma = 1000 * $current_op
print current_ma vbn_ramp
print bias_error_pct
.endc
.end
