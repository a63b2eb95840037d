MISTRIM range change while running: OUTA's recovery into the new range at codes 0 and 255, 8-bit mode, untrimmed

.option method=gear reltol=1e-4
.csparam vddc = {vdd}
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
* all eight bits together, held at 0 in the first run and at 255 in the second
vcode code_source 0 0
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
* high to low at 3 us, back to high at 15 us
vrange range_source 0 pwl(0 0 3u 0 3.005u {vdd} 15u {vdd} 15.005u 0)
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
save v(outa) v(range_a)

* The recovery is the time from the range pin's midpoint crossing until OUTA stays within half an
* LSB of the new range (0.47 mV low, 1.57 mV high) of its level 11.9 us after the edge. The level
* 4 us earlier must agree within 0.1 mV, or no figure is printed.
set codes = ( 0 255 )
set failures = 0
set worst = 0

* ngspice reads "$code_x" as one variable, so the name suffixes are variables too.
set drift = _drift_mv
set level_high = _level_high_v
set level_low = _level_low_v
set to_low = _to_low_us
set to_high = _to_high_us
foreach code $codes
  if $code eq 255
    alter vcode = $&vddc
  end
  tran 2n 27u 0 10n

  let t_low = 1e30
  let t_high = 1e30
  meas tran t_low when v(range_a)=$&half rise=1 from=2.5u to=4u
  meas tran t_high when v(range_a)=$&half fall=1 from=14.5u to=16u
  let early_low = t_low + 7.9u
  let early_high = t_high + 7.9u
  let late_low = t_low + 11.9u
  let late_high = t_high + 11.9u
  let v_low_early = 1e30
  let v_high_early = 1e30
  let v_low = 1e30
  let v_high = 1e30
  if t_low lt 1e29 and t_high lt 1e29
    meas tran v_low_early find v(outa) at=$&early_low
    meas tran v_high_early find v(outa) at=$&early_high
    meas tran v_low find v(outa) at=$&late_low
    meas tran v_high find v(outa) at=$&late_high
  end
  let measured = v_low_early lt 1e29 and v_high_early lt 1e29 and v_low lt 1e29 and v_high lt 1e29
  if measured eq 0
    echo "error: a measurement at code $code did not run"
    set failures = 1
  else
    let drift_mv = max(abs(v_low - v_low_early), abs(v_high - v_high_early))*1e3
    echo "code$code$drift = $&drift_mv"
    if drift_mv gt 0.1
      echo "error: OUTA at code $code still moves by more than 0.1 mV where it is taken as settled"
      set failures = 1
    else
      * ERROR AGAINST EACH RANGE'S SETTLED LEVEL, LAST EXIT FROM THE BAND
      let error_low = abs(v(outa) - v_low)
      let error_high = abs(v(outa) - v_high)
      let out_low = 1e30
      let out_high = 1e30
      let end_low = t_high - 0.1u
      meas tran out_low when error_low=0.47e-3 cross=last from=$&t_low to=$&end_low
      meas tran out_high when error_high=1.57e-3 cross=last from=$&t_high to=27u
      if out_low gt 1e29 or out_high gt 1e29
        echo "error: OUTA at code $code never leaves the new range's band"
        set failures = 1
      else
        let recovery_low_us = (out_low - t_low)*1e6
        let recovery_high_us = (out_high - t_high)*1e6
        echo "code$code$level_high = $&v_high"
        echo "code$code$level_low = $&v_low"
        echo "code$code$to_low = $&recovery_low_us"
        echo "code$code$to_high = $&recovery_high_us"
        let worst_us = max(max(recovery_low_us, recovery_high_us), $worst)
        set worst = "$&worst_us"
      end
    end
  end
end

if $failures gt 0
  quit 1
end
echo "range_recovery_us = $worst"
.endc

.end
