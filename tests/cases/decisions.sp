* decisions  comparator decisions at fixed trial codes
* ----------------------------------------------------------------------------
* decisions.sp  one comparator clock at each of codes 8 to 16
* ----------------------------------------------------------------------------
* The test writes the model and netlist includes ahead of this text.

.param vdd=1.8
.include ../../benches/include/fixture.sp

.control
let supply = @vsupply[dc]
set supply = "$&supply"
alter ven dc = $supply
set code = 8

while $code < 17
  let rest = $code
  let bit = floor(rest / 16)
  let level = bit * $supply
  alter vb4 dc = $&level
  let rest = rest - 16 * bit
  let bit = floor(rest / 8)
  let level = bit * $supply
  alter vb3 dc = $&level
  let rest = rest - 8 * bit
  let bit = floor(rest / 4)
  let level = bit * $supply
  alter vb2 dc = $&level
  let rest = rest - 4 * bit
  let bit = floor(rest / 2)
  let level = bit * $supply
  alter vb1 dc = $&level
  let rest = rest - 2 * bit
  let level = rest * $supply
  alter vb0 dc = $&level

  tran 0.5n 45n 0 0.5n
  meas tran decision find v(cmp) at=40n
  echo "decision at $code = $&decision"
  let code = $code + 1
  set code = "$&code"
end
.endc
.end
