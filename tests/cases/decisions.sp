* decisions  comparator decisions at fixed trial codes
* ----------------------------------------------------------------------------
* decisions.sp  one comparator clock at each of codes 4 to 12
* ----------------------------------------------------------------------------
* The test writes the model and netlist includes ahead of this text.

.param vdd=1.8
.include ../../benches/include/fixture.sp

.control
set num_threads=1
let supply = @vsupply[dc]
set supply = "$&supply"
alter ven dc = $supply
set code = 4

while $code < 13
  let rest = $code
  let bit_weight = 16
  foreach n 4 3 2 1 0
    let bit = floor(rest / bit_weight)
    let level = bit * $supply
    alter vb$n dc = $&level
    let rest = rest - bit_weight * bit
    let bit_weight = bit_weight / 2
  end

  tran 0.5n 45n 0 0.5n
  meas tran decision find v(cmp) at=40n
  echo "decision at $code = $&decision"
  let code = $code + 1
  set code = "$&code"
end
.endc
.end
