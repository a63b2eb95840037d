MISTRIM switch rail loop gain and droop with the whole IP as its load

.option method=gear reltol=1e-4
.csparam vd = {vdd}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE, MODE AND RANGE
* The loop cases set the code and mode with alter. The transient then steps every bit at once:
* 0 to 255 at 0.2 us and back at 1.2 us.
vcode code_level 0 0
vstep code_source code_level pwl(0 0 0.2u 0 0.205u {vdd} 1.2u {vdd} 1.205u 0)
vmode mode_source 0 0
rcode7 code_source code7 1k
rcode6 code_source code6 1k
rcode5 code_source code5 1k
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k
rmode mode_source mode 1k
xpin_code7 code7 0 cparasitic c=50f
xpin_code6 code6 0 cparasitic c=50f
xpin_code5 code5 0 cparasitic c=50f
xpin_code4 code4 0 cparasitic c=50f
xpin_code3 code3 0 cparasitic c=50f
xpin_code2 code2 0 cparasitic c=50f
xpin_code1 code1 0 cparasitic c=50f
xpin_code0 code0 0 cparasitic c=50f
rrange_a range_a 0 1k
rrange_b range_b 0 1k
rstrobe strobe 0 1k
rtarget vtgt 0 1k

* TRIM AT RESET (10)
rtrim4 trim4 0 1k
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 vdd trim1 1k
rtrim0 trim0 0 1k

* IP
xip iref vtgt outa outb code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 mode range_a range_b strobe dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* LOADS
cload_a outa 0 10p
cload_b outb 0 10p
xload_dec dec 0 cparasitic c=5f

* LOOP PROBE
* The loop runs from the clamp drain VX through the wire RWVX to the pass gate VXG. A current
* across the wire is a voltage source in series with it (Norton form), and a current into VXG is
* the current injection, so Tian's two runs need nothing inside the cell.
iseries xip.xswr.vx xip.xswr.vxg dc 0 ac 0
ishunt 0 xip.xswr.vxg dc 0 ac 0

.control
set num_threads=1
set pm_worst = 1000
set ugf_worst = 0
set failures = 0
set open_cases = 0
set gain_worst = -1000
let rwire = @r.xip.xswr.rwvx[resistance]
set rwire = "$&rwire"

* LOOP CASES
* 8-bit mode at codes 0 and 255, then dual mode at code 0, where the split and termination
* switches change over.
foreach n 1 2 3
  let k = $n
  let code_on = (k eq 2)
  let dual = (k eq 3)
  alter vcode = vd*code_on
  alter vmode = vd*dual

  * OPERATING POINT
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "case $n: no operating point"
    set failures = 1
    continue
  end
  let vsw = v(xip.vsw)
  let headroom_mv = (vd - v(xip.vsw))*1e3
  let clamp_ua = @n.xip.xswr.xclp.nsg13_lv_pmos[ids]*1e6
  let load_ua = (@n.xip.xswr.xpas.nsg13_lv_pmos[ids] - @n.xip.xswr.xclp.nsg13_lv_pmos[ids])*1e6
  echo "case $n: VSW $&vsw V, $&headroom_mv mV under VDD, VX $&v(xip.xswr.vx) V, VGL $&v(xip.vgl) V"
  echo "case $n: clamp current $&clamp_ua uA, load on VSW $&load_ua uA"

  * VOLTAGE RUN
  alter @iseries[acmag] = 1
  alter @ishunt[acmag] = 0
  set plot_count = $#plots
  ac dec 20 1k 10g
  if $#plots eq $plot_count
    echo "case $n: the voltage run failed"
    set failures = 1
    continue
  end
  let return_side = v(xip.xswr.vxg) - $rwire
  let tv = -return_side/v(xip.xswr.vxg)
  set voltage_plot = $curplot

  * CURRENT RUN
  alter @iseries[acmag] = 0
  alter @ishunt[acmag] = 1
  set plot_count = $#plots
  ac dec 20 1k 10g
  if $#plots eq $plot_count
    echo "case $n: the current run failed"
    set failures = 1
    continue
  end
  let wire_current = (v(xip.xswr.vx) - v(xip.xswr.vxg))/$rwire
  let ti = -wire_current/(wire_current + 1)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = cph(loop)*180/pi
  let dc_gain_db = db(loop_mag[0])
  alter @ishunt[acmag] = 0
  if dc_gain_db gt $gain_worst
    set gain_worst = "$&dc_gain_db"
  end

  * MARGIN
  * With VSW at VDD the loop gain stays under 0 dB at every frequency, and the case is
  * reported as open rather than given a margin.
  let peak_gain_db = db(vecmax(loop_mag))
  if vecmax(loop_mag) lt 1
    echo "case $n: loop gain $&dc_gain_db dB at 1 kHz and at most $&peak_gain_db dB; the loop is open"
    set open_cases = "$&k"
    continue
  end
  let fc = -1
  let phase_at_fc = 1e30
  meas ac fc when loop_mag=1 fall=1
  if fc gt 0
    meas ac phase_at_fc find loop_phase at=$&fc
  end
  if phase_at_fc gt 1e29
    echo "case $n: no unity-gain crossing"
    set failures = 1
    continue
  end
  let phase_dc = loop_phase[0]
  let pm = 180 + phase_at_fc - 360*((phase_dc gt 180) - (phase_dc lt -180))
  let fc_mhz = fc/1e6
  echo "case $n: dc gain $&dc_gain_db dB, crossover $&fc_mhz MHz, margin $&pm deg"
  if pm lt $pm_worst
    set pm_worst = "$&pm"
    set ugf_worst = "$&fc_mhz"
  end
end

* DROOP AFTER A FULL-SCALE STEP
* 8-bit mode. The droop is read on VSW itself. Where the loop is closed the recovery is read on
* VSW - VGL, the clamp's own error, because the switch edges also kick VGL, which returns over
* about 0.5 us on the ladder's time constant, and VSW follows it. Where it is open VSW is tied
* to VDD and the recovery is read on VSW. Recovery is the time from the edge until that
* voltage is back within 2 mV of its value before the edge.
set follows_vgl = 1
if $open_cases gt 0
  set follows_vgl = 0
end
alter vmode = 0
alter vcode = 0
set plot_count = $#plots
tran 0.5n 2.2u
if $#plots eq $plot_count
  echo "the transient failed"
  set failures = 1
else
  let clamp_error = v(xip.vsw) - $follows_vgl*v(xip.vgl)
  let before_rise = -1
  let before_fall = -1
  let low_rise = 1e30
  let low_fall = 1e30
  let error_rise = 1e30
  let error_fall = 1e30
  meas tran before_rise find v(xip.vsw) at=0.2u
  meas tran before_fall find v(xip.vsw) at=1.2u
  meas tran low_rise min v(xip.vsw) from=0.2u to=1.2u
  meas tran low_fall min v(xip.vsw) from=1.2u to=2.2u
  meas tran error_rise find clamp_error at=0.2u
  meas tran error_fall find clamp_error at=1.2u
  if before_rise lt 0 or before_fall lt 0 or low_rise gt 1e29 or low_fall gt 1e29
    echo "a droop measure failed"
    set failures = 1
  end
  if error_rise gt 1e29 or error_fall gt 1e29
    echo "a clamp measure failed"
    set failures = 1
  end
  let droop_rise_mv = (before_rise - low_rise)*1e3
  let droop_fall_mv = (before_fall - low_fall)*1e3
  let off_rise = abs(clamp_error - error_rise)
  let off_fall = abs(clamp_error - error_fall)
  let peak_rise = 0
  let peak_fall = 0
  meas tran peak_rise max off_rise from=0.2u to=1.2u
  meas tran peak_fall max off_fall from=1.2u to=2.2u
  let back_rise = -1
  let back_fall = -1
  let recovery_rise_ns = 0
  let recovery_fall_ns = 0
  if peak_rise gt 2m
    meas tran back_rise when off_rise=2m fall=last from=0.2u to=1.2u
    let recovery_rise_ns = (back_rise - 0.2u)*1e9
  end
  if peak_fall gt 2m
    meas tran back_fall when off_fall=2m fall=last from=1.2u to=2.2u
    let recovery_fall_ns = (back_fall - 1.2u)*1e9
  end
  let peak_rise_mv = peak_rise*1e3
  let peak_fall_mv = peak_fall*1e3
  echo "rising code: VSW droop $&droop_rise_mv mV, error up to $&peak_rise_mv mV, within 2 mV after $&recovery_rise_ns ns"
  echo "falling code: VSW droop $&droop_fall_mv mV, error up to $&peak_fall_mv mV, within 2 mV after $&recovery_fall_ns ns"
  if recovery_rise_ns lt 0 or recovery_fall_ns lt 0
    echo "a recovery measure failed"
    set failures = 1
  end
  let droop_mv = max(droop_rise_mv, droop_fall_mv)
  let recovery_ns = max(recovery_rise_ns, recovery_fall_ns)
end

* FIGURES
if $failures eq 1
  quit 1
end
if $pm_worst lt 1000
  echo "swrail_pm_deg = $pm_worst"
  echo "swrail_ugf_mhz = $ugf_worst"
end
if $open_cases gt 0
  echo "the loop is open in some cases; they are reported above"
end
echo "swrail_gain_db = $gain_worst"
echo "swrail_droop_mv = $&droop_mv"
echo "swrail_recovery_ns = $&recovery_ns"
.endc
.end
