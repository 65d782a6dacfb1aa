* sweep  S21, sensor drop and power at every code
* ----------------------------------------------------------------------------
* sweep.sp  S21, its step and power at all 32 codes
* ----------------------------------------------------------------------------

.param vdd=1.8
.include include/fixture.sp

.control
let supply = @vsupply[dc]
set supply = "$&supply"
alter @vport1[acmag] = 2
set code = 0
set previous = 0

while $code < 32

  * code bits
  let rest = $code
  let bit_weight = 16
  foreach n 4 3 2 1 0
    let bit = floor(rest / bit_weight)
    let level = bit * $supply
    alter vb$n dc = $&level
    let rest = rest - bit_weight * bit
    let bit_weight = bit_weight / 2
  end

  * sensor drop while searching
  alter ven dc = $supply
  op
  let drop = v(xdut.sns) - v(xdut.tap)
  set drop = "$&drop"

  * power and S21 once calibrated
  alter ven dc = 0
  op
  let power = -i(vsupply) * $supply * 1000
  set power = "$&power"
  ac lin 1 100meg 100meg
  let gain = db(v(p2))
  if $code > 0
    let change = gain - $previous
    echo "sweep code $code s21_db $&gain step_db $&change power_mw $power sns_minus_tap_v $drop"
  else
    echo "sweep code $code s21_db $&gain step_db none power_mw $power sns_minus_tap_v $drop"
  end
  set previous = "$&gain"

  let code = $code + 1
  set code = "$&code"
end
.endc
.end
