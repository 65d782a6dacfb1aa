* core  amplifier core alone, biased for 12 dB at 100 MHz
* ----------------------------------------------------------------------------
* core.sp  bias search and two-port AC of the core alone
* ----------------------------------------------------------------------------
* The DAC is replaced by a bench current into VBN, searched by bisection in
* log current for 12 dB at 100 MHz. An ideal current into VBN once converged
* to 2343 V at ff, so a diode to VDD gives the source a soft compliance.
* The sensor, off after calibration, only loads VBN and VCAS with its gates
* and switches, which the bench leaves out.

.param vdd=1.8

xdut vdd 0 in out vbn vcas 0 0 vdd vdd 0 gotrim_core

* supply and bench bias
vsupply vdd 0 {vdd}
ibias   0 vbn 200u
dclamp  vbn vdd dcompliance
.model dcompliance d(is=1e-12 n=2 rs=1k)

* 50-ohm ports behind the analyser's bias tees
vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
cblock1 s1 bt1 1u
cblock2 s2 bt2 1u
rport1 bt1 p1 50
rport2 bt2 p2 50
vprobe1 p1 in 0
vprobe2 p2 out 0

.control
set num_threads=1
let supply = @vsupply[dc]
set supply = "$&supply"

* bias search, 14 halvings of 60 uA to 600 uA in log current
set low = 60e-6
set high = 600e-6
set step = 0
alter @vport1[acmag] = 2
while $step < 14
  let trial = sqrt($low * $high)
  alter ibias dc = $&trial
  ac lin 1 100meg 100meg
  let gain_db = db(v(p2))
  if gain_db < 12
    set low = "$&trial"
  else
    set high = "$&trial"
  end
  let step = $step + 1
  set step = "$&step"
end

* found bias, checked against the target and the supply
let bias = sqrt($low * $high)
set bias = "$&bias"
alter ibias dc = $bias
ac lin 1 100meg 100meg
let s21_search_db = db(v(p2))
alter @vport1[acmag] = 0
if abs(s21_search_db - 12) > 0.05
  echo "Error: the bias search ended $&s21_search_db dB at 100 MHz, not 12 dB (bounds 60 to 600 uA)"
end
op
let ib_ua = 1e6 * $bias
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let supply_ma = -1000 * i(vsupply)
print ib_ua vbn_v vcas_v supply_ma
if vbn_v > $supply - 0.2
  echo "Error: VBN sits at $&vbn_v V, at the bench source's compliance"
end
set fwd_file = cal_fwd.raw
set rev_file = cal_rev.raw
.endc
.include include/twoport.ctl
.end
