* ----------------------------------------------------------------------------
* search.ctl  calibration search from operating points
* ----------------------------------------------------------------------------
* Each trial code is applied with alter and no reset, so a mismatch sample
* keeps its devices through the whole search and the final AC. Every decision
* is one comparator clock in transient from the precharged operating point.
* The caller sets search_watch (a watched device parameter) before including.
*
* Each decision transient is bounded by a count of accepted time points
* (search_points, about ten times what one takes); one that stops at the
* bound fails the run, and the bound is cleared before the caller's AC.

.control
let supply = @vsupply[dc]
set supply = "$&supply"
set code = 0
set weight = 16
set step = 0
set drawn = 0
set first = 1
if $?search_points = 0
  set search_points = 2000
end
alter ven dc = $supply
stop after $search_points

while $step < 6

  * trial code, or the result on the last pass
  if $step < 5
    let trial = $code + $weight
  else
    let trial = $code
  end
  set trial = "$&trial"
  let rest = $trial
  let bit_weight = 16
  foreach n 4 3 2 1 0
    let bit = floor(rest / bit_weight)
    let level = bit * $supply
    alter vb$n dc = $&level
    let rest = rest - bit_weight * bit
    let bit_weight = bit_weight / 2
  end

  * one decision
  * The stop at 44.8 ns dates from a crawl of this transient that moved with
  * the step sequence; its cause was the fixture's DC blocks (see sources.sp).
  if $step < 5
    tran 0.5n 44.8n 0 0.5n
    let points = length(time)
    let reached = time[points - 1]
    if reached < 44.79e-9
      echo "Error: the decision transient at trial code $trial stopped at its bound of $search_points time points, at $&reached s"
      quit 1
    end
    meas tran decision find v(cmp) at=40n
    let watched = $search_watch
    set watched = "$&watched"
    if $first = 1
      set drawn = $watched
      set first = 0
    end
    let change = abs($watched - $drawn)
    if change > 1e-12
      echo "Error: the watched device changed within one sample ($drawn, then $watched)"
    end
    if decision > 0.9 * $supply
      set code = $trial
    else
      if decision > 0.1 * $supply
        echo "Error: comparator output $&decision V at trial code $trial is not at a rail"
      end
    end
    echo "trial $trial decision $&decision"
    let weight = floor($weight / 2)
    set weight = "$&weight"
  end
  let step = $step + 1
  set step = "$&step"
end

alter ven dc = 0
delete all
echo "code = $code"
.endc
