comparator testbench: decisions at 0.30 V and 0.45 V, delay, kickback, current, offset search

.param low = 0.30
.param high = 0.45
.csparam half = {vdd/2}
.csparam low = {low}
.csparam high = {high}
.option method=gear reltol=1e-4

* SUPPLY AND CLOCK
* one 250 ns strobe a microsecond, the first at 1 us
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1u 5n 5n 245n 1u)
rclock clock_source clk 200
xclockwire clk 0 cparasitic c=5f

* INPUTS
* VIN stands for OUTA on its 10 pF line, VTGT for the bench target behind 1 kOhm.
* Each value is set 600 ns before its strobe, and every decision flips DEC.
vinput vin_source 0 pwl(
+ 0      {low-50m}
+ 1400n  {low-50m}   1405n  {low+1m}
+ 2400n  {low+1m}    2405n  {low-1m}
+ 3400n  {low-1m}    3405n  {low+2m}
+ 4400n  {low+2m}    4405n  {low-2m}
+ 5400n  {low-2m}    5405n  {low+10m}
+ 6400n  {low+10m}   6405n  {low-10m}
+ 7400n  {low-10m}   7405n  {low+100m}
+ 8400n  {low+100m}  8405n  {low-100m}
+ 9400n  {low-100m}  9405n  {high+1m}
+ 10400n {high+1m}   10405n {high-1m}
+ 11400n {high-1m}   11405n {high+2m}
+ 12400n {high+2m}   12405n {high-2m}
+ 13400n {high-2m}   13405n {high+10m}
+ 14400n {high+10m}  14405n {high-10m}
+ 15400n {high-10m}  15405n {high+100m}
+ 16400n {high+100m} 16405n {high-100m} )
rinput vin_source vin 1k
cinput vin 0 10p
vtarget vtgt_source 0 pwl(0 {low} 9400n {low} 9405n {high})
rtarget vtgt_source vtgt 1k

* DEVICE UNDER TEST
xdut vin vtgt clk dec vdd 0 comparator
* one logic input of the controller
xload dec 0 cparasitic c=5f

.control
set num_threads=1
save v(clk) v(dec) v(vtgt) v(vin) i(vsupply)

* DECISIONS
tran 1n 18u
let expected = vector(17)
let expected = expected - 2*floor(expected/2)
let errors = 0
let gross_errors = 0
let worst_delay = 0
let worst_kick = 0
* decisions 5 to 8 and 13 to 16 are +-10 mV and +-100 mV, which no offset may turn
let gross = vector(17)
let gross = (gross - 8*floor(gross/8) ge 5) or (gross eq 8) or (gross eq 16)
let k = 1
while k <= 16
  let edge = (k + 1)*1u
  let start = edge - 10n
  let valid = edge + 100n
  let held = edge + 995n
  let strobe_end = edge + 250n
  let sampled = -1
  let late = -1
  meas tran sampled find v(dec) at=$&valid
  meas tran late find v(dec) at=$&held
  let wrong = 1
  if sampled ge 0 and late ge 0
    let wrong = ((sampled gt half) ne expected[k]) or ((late gt half) ne expected[k])
  end
  let errors = errors + wrong
  let gross_errors = gross_errors + (wrong and gross[k])

  * only a correct decision that flips DEC has a delay
  let before = -1
  meas tran before find v(dec) at=$&start
  if wrong eq 0 and before ge 0 and (before gt half) ne expected[k]
    let delay = 1
    meas tran delay trig v(clk) val=$&half td=$&start rise=1 targ v(dec) val=$&half td=$&start cross=1
    if delay gt worst_delay
      let worst_delay = delay
    end
  end

  let reference = 0
  let upper = 0
  let lower = 0
  meas tran reference find v(vtgt) at=$&edge
  meas tran upper max v(vtgt) from=$&edge to=$&strobe_end
  meas tran lower min v(vtgt) from=$&edge to=$&strobe_end
  let kick = max(upper - reference, reference - lower)
  if kick gt worst_kick
    let worst_kick = kick
  end
  let k = k + 1
end
meas tran supply_current avg i(vsupply) from=2u to=17u

* KEEP FIGURES
* Each tran opens a new plot, so figures are carried in variables from here on.
let delay_ns = worst_delay*1e9
let kick_mv = worst_kick*1e3
let i_avg_ua = -supply_current*1e6
set decision_errors = "$&errors"
set gross_errors = "$&gross_errors"
set delay_ns = "$&delay_ns"
set kick_mv = "$&kick_mv"
set i_avg_ua = "$&i_avg_ua"

* OFFSET SEARCH
* Bisection of VIN - VTGT over +-8 mV in eight strobes for each common mode, one strobe a run.
set offsets = ( )
set search_failures = 0
foreach common $&low $&high
  alter @vtarget[pwl] = [ 0 $common 1 $common ]
  set below = -0.008
  set above = 0.008
  repeat 8
    let middle = ($below + $above)/2
    let level = $common + middle
    set middle = "$&middle"
    alter @vinput[pwl] = [ 0 $&level 1 $&level ]
    tran 0.5n 1.15u
    let decided = -1
    meas tran decided find v(dec) at=1.1u
    if decided lt 0
      let failures = $search_failures + 1
      set search_failures = "$&failures"
    end
    if decided gt half
      set above = $middle
    else
      set below = $middle
    end
  end
  let offset = ($below + $above)/2*1e3
  set offsets = ( $offsets "$&offset" )
end

* FIGURES
echo "decision_errors = $decision_errors"
echo "gross_errors = $gross_errors"
echo "delay_ns = $delay_ns"
echo "kick_mv = $kick_mv"
echo "i_avg_ua = $i_avg_ua"
echo "offset_low_mv = $offsets[1]"
echo "offset_high_mv = $offsets[2]"
echo "search_failures = $search_failures"
.endc

.end
