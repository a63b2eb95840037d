MISTRIM supply current with 1 MHz code updates and the comparator clocked, both ranges, at the highest trim of the typical calibration

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

* SUPPLY AND REFERENCE
* The 10 uA drawn from IREF is supplied through the IP's own VDD, so it is part of the figure.
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
* An update every microsecond from 0.5 us. In dual mode both channels step together between
* codes 14 and 15, the heaviest legal pattern, so only bit 0 of each nibble (CODE4, CODE0)
* moves. In 8-bit mode the upper source toggles too, and the code swaps between 0 and 255.
vcode_upper code_upper_source 0 pulse({vdd} {vdd} 0.5u 5n 5n 995n 2u)
vcode_step code_step_source 0 pulse(0 {vdd} 0.5u 5n 5n 995n 2u)
rcode7 code_upper_source code7 1k
rcode6 code_upper_source code6 1k
rcode5 code_upper_source code5 1k
rcode4 code_step_source code4 1k
rcode3 code_upper_source code3 1k
rcode2 code_upper_source code2 1k
rcode1 code_upper_source code1 1k
rcode0 code_step_source code0 1k
xpin_code7 code7 0 cparasitic c=50f
xpin_code6 code6 0 cparasitic c=50f
xpin_code5 code5 0 cparasitic c=50f
xpin_code4 code4 0 cparasitic c=50f
xpin_code3 code3 0 cparasitic c=50f
xpin_code2 code2 0 cparasitic c=50f
xpin_code1 code1 0 cparasitic c=50f
xpin_code0 code0 0 cparasitic c=50f

* TRIM
* 23 (10111), the highest trim that the calibration reaches at tt over its 20 seeds (cal bench),
* where the ladders, the VG reference and the trim diode carry more than at reset
vhigh high_source 0 {vdd}
rtrim4 high_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 high_source trim2 1k
rtrim1 high_source trim1 1k
rtrim0 high_source trim0 1k
xpin_trim4 trim4 0 cparasitic c=50f
xpin_trim3 trim3 0 cparasitic c=50f
xpin_trim2 trim2 0 cparasitic c=50f
xpin_trim1 trim1 0 cparasitic c=50f
xpin_trim0 trim0 0 cparasitic c=50f

* MODE AND RANGE
vmode mode_source 0 {vdd}
rmode mode_source mode 1k
vrange range_source 0 0
rrange_a range_source range_a 1k
rrange_b range_source range_b 1k
xpin_mode mode 0 cparasitic c=50f
xpin_range_a range_a 0 cparasitic c=50f
xpin_range_b range_b 0 cparasitic c=50f

* STROBE
* 250 ns high once a microsecond, midway between updates
vstrobe strobe_source 0 pulse(0 {vdd} 1u 5n 5n 245n 1u)
rstrobe strobe_source strobe 1k
xpin_strobe strobe 0 cparasitic c=50f

* CONTROLLER
* The calibration controller is not simulated here. Its current is the flow's power estimate at
* the typical corner (26.65 uW under OpenSTA's default activity, flow bench with the five-bit
* trim) over 1.2 V, drawn from the same supply.
icontroller vdd 0 22.2u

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
* The 10 pF is the column line, not a MIM on the chip, so it stays fixed at every corner.
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
save i(vsupply) v(outa) v(outb)

* The average is taken over ten update periods from 6 us. OUTA and OUTB must not move
* before the first update at 0.5 us, so the transient starts from a converged operating point.
* Dual mode runs in the high and the low range; the row takes the larger.
set cases = ( high low 8bit )
set drifts = ( start_drift_high_mv start_drift_low_mv start_drift_8bit_mv )
set names = ( idd_high_ua idd_low_ua idd_8bit_ua )
set current_high = 0
set current_low = 0
set failures = 0
foreach index 1 2 3
  if $index eq 2
    alter vrange = $&vddc
  end
  if $index eq 3
    alter vrange = 0
    alter vmode = 0
    alter @vcode_upper[pulse] = [ 0 $&vddc 0.5u 5n 5n 995n 2u ]
  end
  tran 2n 16u 0 10n
  let average = 1e30
  let a_start = 1e30
  let a_before = 1e30
  let b_start = 1e30
  let b_before = 1e30
  meas tran average avg i(vsupply) from=6u to=16u
  meas tran a_start find v(outa) at=0
  meas tran a_before find v(outa) at=0.45u
  meas tran b_start find v(outb) at=0
  meas tran b_before find v(outb) at=0.45u
  let measured = average lt 1e29 and a_start lt 1e29 and a_before lt 1e29
  let measured = measured and b_start lt 1e29 and b_before lt 1e29
  if measured eq 0
    echo "error: a measurement of case $cases[$index] did not run"
    set failures = 1
  else
    let start_drift_mv = max(abs(a_before - a_start), abs(b_before - b_start))*1e3
    let current_ua = abs(average)*1e6
    echo "$drifts[$index] = $&start_drift_mv"
    if start_drift_mv gt 0.1
      echo "error: an output moves by more than 0.1 mV before the first update in case $cases[$index]"
      set failures = 1
    else
      echo "$names[$index] = $&current_ua"
      if $index eq 1
        set current_high = "$&current_ua"
      end
      if $index eq 2
        set current_low = "$&current_ua"
      end
    end
  end
end

if $failures gt 0
  quit 1
end
let high_ua = $current_high
let low_ua = $current_low
if high_ua gt low_ua
  echo "idd_ua = $&high_ua"
else
  echo "idd_ua = $&low_ua"
end
.endc

.end
