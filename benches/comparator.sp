comparator testbench: decisions, delay, kickback, current and offset against OUTA behind its buffer

.param low = 0.30
.param high = 0.45
.csparam half = {vdd/2}
.csparam vddc = {vdd}
.csparam low = {low}
.csparam high = {high}
.option method=gear reltol=1e-4

* SUPPLIES AND CLOCK
* The comparator has a supply of its own, so that its current is read apart from the buffer's.
* One 250 ns strobe a microsecond, the first at 1 us.
vsupply vdd 0 {vdd}
vcomparator vdd_cmp 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1u 5n 5n 245n 1u)
rclock clock_source clk 200
xclockwire clk 0 cparasitic c=5f

* CHANNEL A
* VIN is the buffer's output, held by its loop as OUTA is, so the strobe's kickback meets the
* closed-loop output impedance on 10 pF. A bench current into the bus stands for the ladder's
* output and sets VIN near the test level, 0.30 V in the high range and 0.45 V in the low range.
vvg vg 0 0.12
ibias vdd ibias 5u                                    ; the mirror's 5 uA bias line
ibus vdd bus 24.3u
vrange range_source 0 0
rrange range_source range 1k
xbuffer vg bus vin ibias range vdd 0 buffer
xfbnet vin bus range vdd 0 fbnet
xwire_bus bus 0 cparasitic c=30f

* LADDER SEEN FROM THE BUS
* The ladder loads the bus at the search's nominal code, which lowers the loop gain and slows
* the recovery from a kick. An AC run of the present ladder, mirror and drivers at tt, with the
* buses held at VG, gave 9.8 pF and 6.3 kOhm to VG at code 48 in the high range, and 13.2 pF
* and 7.8 kOhm at code 64 in the low range. Both follow the ladder and are measured again when
* it changes.
cladder bus 0 9.8p
rladder bus vg 6.3k
* The column line is a plain 10 pF capacitor, because it does not follow the kit's MIM corner.
cload vin 0 10p
xwire_out vin 0 cparasitic c=50f

* TARGET
* The control section sets the base to VIN's operating point, so VIN - VTGT is minus the step
* source: -50 mV for the first strobe, then +1, -1, +2, -2, +10, -10, +100 and -100 mV. Each step
* is applied 600 ns before its strobe, and every decision flips DEC. VTGT comes through the
* 1 kOhm the IP allows onto the comparator's own 10 pF.
vtarget target_base 0 {low}
vstep target_source target_base pwl(
+ 0     50m
+ 1400n 50m   1405n -1m
+ 2400n -1m   2405n 1m
+ 3400n 1m    3405n -2m
+ 4400n -2m   4405n 2m
+ 5400n 2m    5405n -10m
+ 6400n -10m  6405n 10m
+ 7400n 10m   7405n -100m
+ 8400n -100m 8405n 100m )
rtarget target_source vtgt 1k

* DEVICE UNDER TEST
xdut vin vtgt clk dec vdd_cmp 0 comparator
xload dec 0 cparasitic c=5f                           ; one logic input of the controller

.control
set num_threads=1
save v(clk) v(dec) v(vtgt) v(vin) i(vcomparator)

* VIN - VTGT of the eight decisions, kept in the constant plot that every later plot can read
let steps = vector(8)
let steps[0] = 1m
let steps[1] = -1m
let steps[2] = 2m
let steps[3] = -2m
let steps[4] = 10m
let steps[5] = -10m
let steps[6] = 100m
let steps[7] = -100m

set common_modes = ( $&low $&high )
set range_levels = ( 0 1 )
* (1 + R_f/R_g) VG, nominal, in each range
set tops = ( 0.951 0.600 )
set currents = ( 24.3u 5.6u )
set ladder_capacitances = ( 9.8p 13.2p )
set ladder_resistances = ( 6.3k 7.8k )

set errors = 0
set gross_errors = 0
set worst_delay = 0
set worst_kick = 0
set worst_kick_vin = 0
set worst_kick_vtgt = 0
set worst_input_error = 0
set current_sum = 0
set offsets = ( )
set levels = ( )
set search_failures = 0

foreach index 1 2
  set common = $common_modes[$index]
  set top = $tops[$index]
  alter vrange = $range_levels[$index]*vddc
  alter ibus = $currents[$index]
  alter cladder = $ladder_capacitances[$index]
  alter rladder = $ladder_resistances[$index]

  * COMMON MODE
  * R_f moves with the corner, so a first operating point rescales the bus current to put
  * VIN near the test level. VTGT is then set from where VIN sits.
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at $common V"
    quit 1
  end
  let current = $currents[$index]*($top - $common)/($top - v(vin))
  alter ibus = $&current
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at $common V"
    quit 1
  end
  let level = v(vin)
  set level = "$&level"
  set levels = ( $levels $level )
  alter vtarget = $level

  * DECISIONS
  tran 1n 10u
  let k = 1
  while k le 8
    let edge = (k + 1)*1u
    let start = edge - 10n
    let valid = edge + 100n
    let held = edge + 995n
    let strobe_end = edge + 250n
    let expected = (k % 2) eq 1
    let gross = k ge 5
    let intended = steps[k - 1]

    * applied input, 10 ns before the strobe
    let vin_start = 1e30
    let vtgt_start = 1e30
    meas tran vin_start find v(vin) at=$&start
    meas tran vtgt_start find v(vtgt) at=$&start
    let sampled = -1
    let late = -1
    let before = -1
    meas tran sampled find v(dec) at=$&valid
    meas tran late find v(dec) at=$&held
    meas tran before find v(dec) at=$&start
    if vin_start gt 1e29 or vtgt_start gt 1e29 or sampled lt 0 or late lt 0 or before lt 0
      echo "error: decision $&k at $common V was not measured"
      quit 1
    end
    let input_error = abs(vin_start - vtgt_start - intended)*1e3
    if input_error gt $worst_input_error
      set worst_input_error = "$&input_error"
    end

    let wrong = ((sampled gt half) ne expected) or ((late gt half) ne expected)
    let total = $errors + wrong
    set errors = "$&total"
    let total = $gross_errors + (wrong and gross)
    set gross_errors = "$&total"

    * only a correct decision that flips DEC has a delay
    if wrong eq 0 and (before gt half) ne expected
      let delay = -1
      meas tran delay trig v(clk) val=$&half td=$&start rise=1 targ v(dec) val=$&half td=$&start cross=1
      if delay lt 0
        echo "error: the delay of decision $&k at $common V was not measured"
        quit 1
      end
      if delay gt $worst_delay
        set worst_delay = "$&delay"
      end
    end

    * KICKBACK
    let difference = v(vin) - v(vtgt)
    let vin_max = 1e30
    let vin_min = 1e30
    let vtgt_max = 1e30
    let vtgt_min = 1e30
    let difference_max = 1e30
    let difference_min = 1e30
    meas tran vin_max max v(vin) from=$&edge to=$&strobe_end
    meas tran vin_min min v(vin) from=$&edge to=$&strobe_end
    meas tran vtgt_max max v(vtgt) from=$&edge to=$&strobe_end
    meas tran vtgt_min min v(vtgt) from=$&edge to=$&strobe_end
    meas tran difference_max max difference from=$&edge to=$&strobe_end
    meas tran difference_min min difference from=$&edge to=$&strobe_end
    let measured = vin_max lt 1e29 and vin_min lt 1e29 and vtgt_max lt 1e29 and vtgt_min lt 1e29
    let measured = measured and difference_max lt 1e29 and difference_min lt 1e29
    if measured eq 0
      echo "error: the kickback of decision $&k at $common V was not measured"
      quit 1
    end
    let kick_vin = max(vin_max - vin_start, vin_start - vin_min)
    let kick_vtgt = max(vtgt_max - vtgt_start, vtgt_start - vtgt_min)
    let difference_start = vin_start - vtgt_start
    let kick = max(difference_max - difference_start, difference_start - difference_min)
    if kick_vin gt $worst_kick_vin
      set worst_kick_vin = "$&kick_vin"
    end
    if kick_vtgt gt $worst_kick_vtgt
      set worst_kick_vtgt = "$&kick_vtgt"
    end
    if kick gt $worst_kick
      set worst_kick = "$&kick"
    end
    let k = k + 1
  end

  * CURRENT
  * seven strobes, 2 us to 9 us
  let supply_current = 1e30
  meas tran supply_current avg i(vcomparator) from=2u to=9u
  if supply_current gt 1e29
    echo "error: the supply current at $common V was not measured"
    quit 1
  end
  let total = $current_sum - supply_current
  set current_sum = "$&total"

  * OFFSET SEARCH
  * Bisection of VIN - VTGT over +-8 mV in eight strobes, one strobe from an operating point a
  * run. The step source holds +50 mV over the run, so the target base takes it off again.
  set below = -0.008
  set above = 0.008
  repeat 8
    let middle = ($below + $above)/2
    let base = $level - middle - 50m
    set middle = "$&middle"
    alter vtarget = $&base
    tran 0.5n 1.15u
    let decided = 1e30
    meas tran decided find v(dec) at=1.1u
    if decided gt 1e29
      let total = $search_failures + 1
      set search_failures = "$&total"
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
* kick_mv is the worst excursion of VIN - VTGT during a strobe, from its value at the rising
* edge, which is the disturbance the calibration sees. kick_vin_mv and kick_vtgt_mv are the
* same for VIN (the buffer's output) and for VTGT (1 kOhm onto 10 pF) alone. input_error_mv is
* the worst difference between VIN - VTGT 10 ns before a strobe and the step applied, which
* holds what is left of the last strobe's kickback. The offsets are the VIN - VTGT at which
* the decision turns, with each input behind its own source, so they carry the kickback
* imbalance as well as the device offset.
let delay_ns = $worst_delay*1e9
let kick_mv = $worst_kick*1e3
let kick_vin_mv = $worst_kick_vin*1e3
let kick_vtgt_mv = $worst_kick_vtgt*1e3
let i_avg_ua = $current_sum/2*1e6
echo "vin_low_v = $levels[1]"
echo "vin_high_v = $levels[2]"
echo "decision_errors = $errors"
echo "gross_errors = $gross_errors"
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
echo "kick_vin_mv = $&kick_vin_mv"
echo "kick_vtgt_mv = $&kick_vtgt_mv"
echo "input_error_mv = $worst_input_error"
echo "i_avg_ua = $&i_avg_ua"
echo "offset_low_mv = $offsets[1]"
echo "offset_high_mv = $offsets[2]"
echo "search_failures = $search_failures"
if $search_failures gt 0
  quit 1
end
.endc

.end
