MISTRIM buffer and VG regulator loop gain with the real ladder, mirror and drivers

* Newton alone does not reach the operating points, so each one starts with gmin stepping.
* Source stepping is faster but failed at slow (singular matrix at a Miller zero node).
* keepopinfo keeps the operating point of each AC run as a plot, which the checks read.
.option noopiter keepopinfo

* SUPPLY
vsupply vdd 0 {vdd}
.csparam vd = {vdd}

* LOGIC LEVELS
* Code, mode and range come from sources through 1 kOhm; the cases set them with alter.
vc7 c7s 0 0
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
vmode modes 0 0
vrange_a ras 0 0
vrange_b rbs 0 0
rc7 c7s c7 1k
rc6 c6s c6 1k
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rmode modes mode 1k
rrange_a ras range_a 1k
rrange_b rbs range_b 1k
* trim at its reset value, 10
rt4 t4 0 1k
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 vdd 1k
rt0 t0 0 1k

* LOOP CORE
* The IP's blocks wired as in the top level, with a loop probe after each buffer and at the
* regulator's sense input. Two copies run side by side, one for the voltage injection and one
* for the current injection (Tian), so that one AC run gives both.
.subckt loop_core c7 c6 c5 c4 c3 c2 c1 c0 mode range_a range_b t4 t3 t2 t1 t0 vdd
iref iref 0 10u
xmir iref ila ilb ivg iba ibb ibv vgl vg_dump mode t4 t3 t2 t1 t0 vdd 0 mirror
xvgr vg_sink vg_sense ivg ibv vdd 0 vgref_core
xdrv c7 c6 c5 c4 c3 c2 c1 c0 mode
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm range_b range_be vsw vdd 0 drivers
xlad ila ilb busa busb vg_dump
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm vgl vsw 0 ladder
xswr vgl vsw vdd 0 swrail
xbfa vg_a busa amp_a iba range_a vdd 0 buffer
xfba outa busa range_a vdd 0 fbnet
xbfb vg_b busb amp_b ibb range_be vdd 0 buffer
xfbb outb busb range_be vdd 0 fbnet
xwba busa 0 cparasitic c=30f
xwbb busb 0 cparasitic c=30f
xwvg vg 0 cparasitic c=80f
xwsense vg_tap 0 cparasitic c=20f

* VIRTUAL GROUND WIRES
* Estimates as in the top level
rwdump vg_dump vg 2.06
rwsink vg_sink vg 2.58
rwtapa vg vg_a 15.5
rwtapb vg vg_b 15.5
rwsensea vg_a vg_tap 41.2
rwsenseb vg_b vg_tap 41.2

* LOADS
* The column lines are plain 10 pF capacitors, because a column line does not follow
* the kit's MIM corner (a cap_cmim would give 9 pF at fast).
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f

* LOOP PROBES
* Tian's double injection: a voltage run and a current run at each break.
vprobe_a amp_a na dc 0
vinj_a outa na dc 0 ac 0
iinj_a 0 na dc 0 ac 0
vprobe_b amp_b nb dc 0
vinj_b outb nb dc 0 ac 0
iinj_b 0 nb dc 0 ac 0
vprobe_g vg_tap ng dc 0
vinj_g vg_sense ng dc 0 ac 0
iinj_g 0 ng dc 0 ac 0

.ends loop_core

* The core uses the regulator's inner subcircuit, so the cell file is named here.
.include $ROOT/cells/vgref.spice

xvoltage c7 c6 c5 c4 c3 c2 c1 c0 mode range_a range_b t4 t3 t2 t1 t0 vdd loop_core
xcurrent c7 c6 c5 c4 c3 c2 c1 c0 mode range_a range_b t4 t3 t2 t1 t0 vdd loop_core

.control
set num_threads=1
set pm_high = 1000
set pm_low = 1000
set pm_vg = 1000
set failed_high = 0
set failed_low = 0
set failed_vg = 0

* CASES
* 1-3 channel A, 8-bit mode, high range, codes 0, 128, 255; 4-6 the same in the low range;
* 7-9 channel B, dual mode, high range, codes 0, 8, 15; 10-12 the same in the low range;
* 13-16 the regulator at codes 0 and 255 in 8-bit mode, then in dual mode.
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let k = $n
  let channel = 1 + (k gt 6) + (k gt 12)
  let low = ((k ge 4) & (k le 6)) | ((k ge 10) & (k le 12))
  let dual = ((k ge 7) & (k le 12)) | (k ge 15)
  let step = (k - 1) % 3
  let code = (step eq 1)*128 + (step eq 2)*255
  if channel eq 2
    let code = (step eq 1)*8 + (step eq 2)*15
  end
  if channel eq 3
    let code = 255*((k eq 14) | (k eq 16))
  end
  alter vc7 = vd*(floor(code/128) % 2)
  alter vc6 = vd*(floor(code/64) % 2)
  alter vc5 = vd*(floor(code/32) % 2)
  alter vc4 = vd*(floor(code/16) % 2)
  alter vc3 = vd*(floor(code/8) % 2)
  alter vc2 = vd*(floor(code/4) % 2)
  alter vc1 = vd*(floor(code/2) % 2)
  alter vc0 = vd*(code % 2)
  alter vmode = vd*dual
  alter vrange_a = vd*low*(channel eq 1)
  alter vrange_b = vd*low*(channel eq 2)
  let on_a = channel eq 1
  let on_b = channel eq 2
  let on_g = channel eq 3
  alter @v.xvoltage.vinj_a[acmag] = on_a
  alter @v.xvoltage.vinj_b[acmag] = on_b
  alter @v.xvoltage.vinj_g[acmag] = on_g
  alter @i.xcurrent.iinj_a[acmag] = on_a
  alter @i.xcurrent.iinj_b[acmag] = on_b
  alter @i.xcurrent.iinj_g[acmag] = on_g
  set channel = "$&channel"
  set low = "$&low"
  set code = "$&code"
  set group = high
  if $low eq 1
    set group = low
  end
  if $channel eq 3
    set group = vg
  end

  * AC RUN
  * A run that worked adds two plots, its operating point and then its response.
  set closed = 1
  set plot_count = $#plots
  ac dec 20 10 1g
  let added = $#plots - $plot_count
  if added lt 2
    echo "case $n: the AC run failed"
    set failed_$group = 1
    continue
  end
  set ac_plot = $curplot
  set op_plot = none
  set previous = none
  foreach name $plots
    strcmp differs $name $ac_plot
    if $differs eq 0
      set op_plot = $previous
    end
    set previous = $name
  end

  * OPERATING POINT
  * The bus must sit within 2 mV of VG, or the case counts as failed. The check reads the
  * operating point's plot, because v(node)[0] after ac is the first AC point.
  setplot $op_plot
  let vg_mv = v(xvoltage.vg)*1e3
  let bus_error_mv = 0
  if $channel eq 1
    let bus_error_mv = abs(v(xvoltage.busa) - v(xvoltage.vg))*1e3
  end
  if $channel eq 2
    let bus_error_mv = abs(v(xvoltage.busb) - v(xvoltage.vg))*1e3
  end
  echo "case $n: operating point in $op_plot, VG $&vg_mv mV, bus off VG by $&bus_error_mv mV"
  if bus_error_mv gt 2
    echo "case $n: bus is off VG"
    set closed = 0
  end
  setplot $ac_plot

  * LOOP GAIN
  let tv = -v(xvoltage.na)/v(xvoltage.outa)
  let ti = i(v.xcurrent.vprobe_a)/i(v.xcurrent.vinj_a)
  if $channel eq 2
    let tv = -v(xvoltage.nb)/v(xvoltage.outb)
    let ti = i(v.xcurrent.vprobe_b)/i(v.xcurrent.vinj_b)
  end
  if $channel eq 3
    let tv = -v(xvoltage.ng)/v(xvoltage.vg_sense)
    let ti = i(v.xcurrent.vprobe_g)/i(v.xcurrent.vinj_g)
  end
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = cph(loop)*180/pi
  if $n eq 2
    wrdata loop_case2.txt loop_mag loop_phase
  end
  let dc_gain_db = db(loop_mag[0])
  let fc = -1
  let phase_at_fc = 1e30
  meas ac fc when loop_mag=1 fall=1
  if fc gt 0
    meas ac phase_at_fc find loop_phase at=$&fc
  end
  if phase_at_fc lt 1e29
    let phase_dc = loop_phase[0]
    let pm = 180 + phase_at_fc - 360*((phase_dc gt 180) - (phase_dc lt -180))
    let fc_mhz = fc/1e6
  else
    echo "case $n: no unity-gain crossing"
    let pm = 0
    let fc_mhz = 0
    set closed = 0
  end
  if $closed eq 0
    set failed_$group = 1
  end
  echo "case $n (channel $channel, low range $low, code $code): dc gain $&dc_gain_db dB, crossover $&fc_mhz MHz, margin $&pm deg"

  * WORST MARGINS
  if $channel eq 3
    if pm lt $pm_vg
      set pm_vg = "$&pm"
    end
  else
    if $low eq 1
      if pm lt $pm_low
        set pm_low = "$&pm"
      end
    else
      if pm lt $pm_high
        set pm_high = "$&pm"
      end
    end
  end
end

* FIGURES
* A case that failed withholds the margin of its group.
if $failed_high eq 0
  echo "pm_high_deg = $pm_high"
else
  echo "a high-range case failed; pm_high_deg is not printed"
end
if $failed_low eq 0
  echo "pm_low_deg = $pm_low"
else
  echo "a low-range case failed; pm_low_deg is not printed"
end
if $failed_vg eq 0
  echo "pm_vg_deg = $pm_vg"
else
  echo "a regulator case failed; pm_vg_deg is not printed"
end
if $failed_high eq 1 or $failed_low eq 1 or $failed_vg eq 1
  quit 1
end
.endc
.end
