MISTRIM crosstalk between the channels, dual 4-bit mode, both channels in the high range, then both in the low range

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
* A and B walk (0,0) (15,0) (15,15) (0,15) (0,0) (0,15) (15,15) (15,0) (0,0), changing at 5 us
* and then every 12 us. Each channel thus steps 0 to 15 and back with the other at 0 and at 15.
vcode_a code_a_source 0 pwl(0 0 5u 0 5.005u {vdd} 29u {vdd} 29.005u 0 65u 0 65.005u {vdd}
+ 89u {vdd} 89.005u 0)
vcode_b code_b_source 0 pwl(0 0 17u 0 17.005u {vdd} 41u {vdd} 41.005u 0 53u 0 53.005u {vdd}
+ 77u {vdd} 77.005u 0)
rcode7 code_a_source code7 1k
rcode6 code_a_source code6 1k
rcode5 code_a_source code5 1k
rcode4 code_a_source code4 1k
rcode3 code_b_source code3 1k
rcode2 code_b_source code2 1k
rcode1 code_b_source code1 1k
rcode0 code_b_source code0 1k
xpin_code7 code7 0 cparasitic c=50f
xpin_code6 code6 0 cparasitic c=50f
xpin_code5 code5 0 cparasitic c=50f
xpin_code4 code4 0 cparasitic c=50f
xpin_code3 code3 0 cparasitic c=50f
xpin_code2 code2 0 cparasitic c=50f
xpin_code1 code1 0 cparasitic c=50f
xpin_code0 code0 0 cparasitic c=50f

* TRIM AT RESET (10)
vhigh high_source 0 {vdd}
rtrim4 trim4 0 1k
rtrim3 high_source trim3 1k
rtrim2 trim2 0 1k
rtrim1 high_source trim1 1k
rtrim0 trim0 0 1k
xpin_trim4 trim4 0 cparasitic c=50f
xpin_trim3 trim3 0 cparasitic c=50f
xpin_trim2 trim2 0 cparasitic c=50f
xpin_trim1 trim1 0 cparasitic c=50f
xpin_trim0 trim0 0 cparasitic c=50f

* MODE, RANGE AND STROBE
rmode high_source mode 1k
vrange range_source 0 0
rrange_a range_source range_a 1k
rrange_b range_source range_b 1k
rstrobe strobe 0 1k
xpin_mode mode 0 cparasitic c=50f
xpin_range_a range_a 0 cparasitic c=50f
xpin_range_b range_b 0 cparasitic c=50f
xpin_strobe strobe 0 cparasitic c=50f

* TARGET
vtarget target_source 0 0.30
rtarget target_source vtgt 1k

* IP
xip iref vtgt outa outb code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 mode range_a range_b strobe dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* START-UP HINT
* The mirror's cascode bias is self-biased and may have a low-current solution. These
* starting values only guide the first iterations.
.nodeset v(xip.xmir.pc)=0.55 v(xip.xmir.nb)=0.30 v(xip.xmir.nc)=0.68 v(xip.xmir.pt)=0.75
+ v(xip.vg)=0.11 v(xip.vgl)=0.84

* LOADS
* The column lines are plain capacitors, because they do not follow the kit's MIM corner.
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
save v(outa) v(outb)

* SETTLED LEVELS
* Each level is taken 100 ns before the next code change. The level 4 us earlier must agree
* within 0.1 mV, or no figure is printed. Levels 1 to 9 are OUTA and 10 to 18 OUTB.
set points = ( 4.9e-6 16.9e-6 28.9e-6 40.9e-6 52.9e-6 64.9e-6 76.9e-6 88.9e-6 100.9e-6 )
set points = ( $points $points )
set nodes = ( outa outa outa outa outa outa outa outa outa )
set nodes = ( $nodes outb outb outb outb outb outb outb outb outb )
set ranges = ( high low )
set failures = 0
set worst_drift = 0
set worst_shift = 0

* ngspice reads "$range_x" as one variable, so the name suffixes are variables too.
set a_code0 = _a_code0_v
set a_code15 = _a_code15_v
set b_code0 = _b_code0_v
set b_code15 = _b_code15_v
set a0_rise = _a0_shift_b_rise_mv
set a0_fall = _a0_shift_b_fall_mv
set a15_rise = _a15_shift_b_rise_mv
set a15_fall = _a15_shift_b_fall_mv
set b0_rise = _b0_shift_a_rise_mv
set b0_fall = _b0_shift_a_fall_mv
set b15_rise = _b15_shift_a_rise_mv
set b15_fall = _b15_shift_a_fall_mv
set shift = _shift_mv

foreach pass 1 2
  set range = $ranges[$pass]
  if $pass eq 2
    alter vrange = $&vddc
  end
  tran 2n 101u 0 10n
  set levels = ( )
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let late = $points[$index]
    let early = late - 4e-6
    let level = 1e30
    let before = 1e30
    meas tran level find v($nodes[$index]) at=$&late
    meas tran before find v($nodes[$index]) at=$&early
    if level gt 1e29 or before gt 1e29
      echo "error: v($nodes[$index]) at $points[$index] s in the $range range was not measured"
      set failures = 1
    else
      let drift = abs(level - before)*1e3
      if drift gt $worst_drift
        set worst_drift = "$&drift"
      end
    end
    set levels = ( $levels "$&level" )
  end
  if $failures gt 0
    quit 1
  end

  * SHIFTS
  * Named by the victim, its code and the other channel's edge
  let b0_a_rise = abs($levels[11] - $levels[10])*1e3
  let a15_b_rise = abs($levels[3] - $levels[2])*1e3
  let b15_a_fall = abs($levels[13] - $levels[12])*1e3
  let a0_b_fall = abs($levels[5] - $levels[4])*1e3
  let a0_b_rise = abs($levels[6] - $levels[5])*1e3
  let b15_a_rise = abs($levels[16] - $levels[15])*1e3
  let a15_b_fall = abs($levels[8] - $levels[7])*1e3
  let b0_a_fall = abs($levels[18] - $levels[17])*1e3
  let shift_a = max(max(a0_b_rise, a0_b_fall), max(a15_b_rise, a15_b_fall))
  let shift_b = max(max(b0_a_rise, b0_a_fall), max(b15_a_rise, b15_a_fall))
  let range_shift = max(shift_a, shift_b)
  let worst = max(range_shift, $worst_shift)
  set worst_shift = "$&worst"

  echo "$range$a_code0 = $levels[1]"
  echo "$range$a_code15 = $levels[2]"
  echo "$range$b_code0 = $levels[10]"
  echo "$range$b_code15 = $levels[13]"
  echo "$range$a0_rise = $&a0_b_rise"
  echo "$range$a0_fall = $&a0_b_fall"
  echo "$range$a15_rise = $&a15_b_rise"
  echo "$range$a15_fall = $&a15_b_fall"
  echo "$range$b0_rise = $&b0_a_rise"
  echo "$range$b0_fall = $&b0_a_fall"
  echo "$range$b15_rise = $&b15_a_rise"
  echo "$range$b15_fall = $&b15_a_fall"
  echo "$range$shift = $&range_shift"
end

echo "settle_drift_mv = $worst_drift"
if $worst_drift gt 0.1
  echo "error: an output still moves by more than 0.1 mV where it is taken as settled"
  quit 1
end
echo "shift_mv = $worst_shift"
.endc

.end
