MISTRIM full-scale step settling on OUTA, 8-bit mode, high and low range, at a calibrated trim

.option method=gear reltol=1e-4
.csparam vddc = {vdd}
.csparam half = {vdd/2}
* trim_high and trim_low come from the run (--at). The deck gives them no default, because a
* .param here would override the run's value.
.csparam trim_high = {trim_high}
.csparam trim_low = {trim_low}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
* all eight bits together: 0 to 255 at 3 us, back to 0 at 15 us
vcode code_source 0 pwl(0 0 3u 0 3.005u {vdd} 15u {vdd} 15.005u 0)
rcode7 code_source code7 1k
rcode6 code_source code6 1k
rcode5 code_source code5 1k
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k
xpin_code7 code7 0 cparasitic c=50f
xpin_code6 code6 0 cparasitic c=50f
xpin_code5 code5 0 cparasitic c=50f
xpin_code4 code4 0 cparasitic c=50f
xpin_code3 code3 0 cparasitic c=50f
xpin_code2 code2 0 cparasitic c=50f
xpin_code1 code1 0 cparasitic c=50f
xpin_code0 code0 0 cparasitic c=50f

* TRIM
* Each range runs at the trim code that its calibration left, set in the control section.
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
xpin_trim4 trim4 0 cparasitic c=50f
xpin_trim3 trim3 0 cparasitic c=50f
xpin_trim2 trim2 0 cparasitic c=50f
xpin_trim1 trim1 0 cparasitic c=50f
xpin_trim0 trim0 0 cparasitic c=50f

* MODE, RANGE AND STROBE
vrange range_source 0 0
rmode mode 0 1k
rrange_a range_source range_a 1k
rrange_b range_b 0 1k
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
* The column lines are plain 10 pF capacitors, because a column line does not follow
* the kit's MIM corner (a cap_cmim would give 9 pF at fast).
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
save v(outa) v(code7) v(code0)

* Each range is one transient. The error is read at t0 + wait, where t0 is the code pin's
* midpoint crossing, and the settled level 11.9 us after t0. The level 4 us earlier must agree
* within 0.1 mV, or no figure is printed.
set ranges = ( high low )
set levels = ( 0 1 )
set waits = ( 1e-6 2e-6 )
set trims = ( $&trim_high $&trim_low )
set failures = 0

* ngspice reads "$range_x" as one variable, so the name suffixes are variables too.
set code0 = _code0_v
set code255 = _code255_v
set headroom = _headroom_v
set trim = _trim
set start_drift = _start_drift_mv
set rise_drift = _rise_drift_mv
set fall_drift = _fall_drift_mv
set rise = _rise_mv
set fall = _fall_mv
set worst = _mv

foreach index 1 2
  set range = $ranges[$index]
  alter vrange = $levels[$index]*vddc
  let trim_code = $trims[$index]
  alter vtrim4 = vddc*(floor(trim_code/16) % 2)
  alter vtrim3 = vddc*(floor(trim_code/8) % 2)
  alter vtrim2 = vddc*(floor(trim_code/4) % 2)
  alter vtrim1 = vddc*(floor(trim_code/2) % 2)
  alter vtrim0 = vddc*(trim_code % 2)
  tran 2n 27u 0 10n

  * EDGES
  let t_rise = 1e30
  let t_fall = 1e30
  meas tran t_rise when v(code7)=$&half rise=1 from=2.5u to=4u
  meas tran t_fall when v(code7)=$&half fall=1 from=14.5u to=16u

  * START-UP
  * The level at 0 and 2.9 us must agree, so the transient starts from a converged operating point.
  let v_start = 1e30
  let v_before = 1e30
  meas tran v_start find v(outa) at=0
  meas tran v_before find v(outa) at=2.9u

  * SETTLED LEVELS AND ERRORS
  let at_rise = t_rise + $waits[$index]
  let at_fall = t_fall + $waits[$index]
  let early_rise = t_rise + 7.9u
  let early_fall = t_fall + 7.9u
  let late_rise = t_rise + 11.9u
  let late_fall = t_fall + 11.9u
  let v_rise = 1e30
  let v_fall = 1e30
  let v_rise_early = 1e30
  let v_fall_early = 1e30
  let v_high = 1e30
  let v_low = 1e30
  if t_rise lt 1e29 and t_fall lt 1e29
    meas tran v_rise find v(outa) at=$&at_rise
    meas tran v_fall find v(outa) at=$&at_fall
    meas tran v_rise_early find v(outa) at=$&early_rise
    meas tran v_fall_early find v(outa) at=$&early_fall
    meas tran v_high find v(outa) at=$&late_rise
    meas tran v_low find v(outa) at=$&late_fall
  end

  let measured = v_start lt 1e29 and v_before lt 1e29 and v_rise lt 1e29 and v_fall lt 1e29
  let measured = measured and v_rise_early lt 1e29 and v_fall_early lt 1e29 and v_high lt 1e29 and v_low lt 1e29
  if measured eq 0
    echo "error: a measurement of the $range range did not run"
    set failures = 1
  else
    let start_drift_mv = abs(v_before - v_start)*1e3
    let rise_drift_mv = abs(v_high - v_rise_early)*1e3
    let fall_drift_mv = abs(v_low - v_fall_early)*1e3
    let rise_mv = abs(v_rise - v_high)*1e3
    let fall_mv = abs(v_fall - v_low)*1e3
    let worst_mv = max(rise_mv, fall_mv)
    echo "$range$code0 = $&v_low"
    let headroom_v = vddc - v_high
    echo "$range$trim = $trims[$index]"
    echo "$range$code255 = $&v_high"
    echo "$range$headroom = $&headroom_v"
    echo "$range$start_drift = $&start_drift_mv"
    echo "$range$rise_drift = $&rise_drift_mv"
    echo "$range$fall_drift = $&fall_drift_mv"
    if start_drift_mv gt 0.1 or rise_drift_mv gt 0.1 or fall_drift_mv gt 0.1
      echo "error: OUTA in the $range range still moves by more than 0.1 mV where it is taken as settled"
      set failures = 1
    else
      echo "settle_$range$rise = $&rise_mv"
      echo "settle_$range$fall = $&fall_mv"
      echo "settle_$range$worst = $&worst_mv"
    end
  end
end

if $failures gt 0
  quit 1
end
.endc

.end
