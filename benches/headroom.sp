MISTRIM buffer A gain and output headroom at the top codes, 8-bit mode, high range

.option method=gear reltol=1e-4
.csparam vd = {vdd}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
vc7 c7s 0 0
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc7 c7s code7 1k
rc6 c6s code6 1k
rc5 c5s code5 1k
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* TRIM
* The trim code comes from the run (--at trim=N), 10 at reset or the value a calibration left.
* The deck gives it no default, because a .param here would override the run's value.
vt4 t4s 0 {vdd*floor(trim/16)}
vt3 t3s 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vt2 t2s 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vt1 t1s 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt0 t0s 0 {vdd*(trim - 2*floor(trim/2))}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* MODE AND RANGE
rmode mode 0 1k
rrange_a range_a 0 1k
rrange_b range_b 0 1k

* IP CORE
* The blocks are wired as in the top level, with the bus of channel A brought out so that an
* AC current can be injected there. The comparator is left out, because it only loads OUTA.
xmir iref ila ilb ivg iba ibb ibv vgl vg_dump mode trim4 trim3 trim2 trim1 trim0 vdd 0 mirror
xvgr vg_sink vg_sense ivg ibv vdd 0 vgref
xdrv code7 code6 code5 code4 code3 code2 code1 code0 mode
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm range_b range_be vsw vdd 0 drivers
xlad ila ilb busa busb vg_dump
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm vgl vsw 0 ladder
xswr vgl vsw vdd 0 swrail
xbfa vg_a busa outa iba range_a vdd 0 buffer
xfba outa busa range_a vdd 0 fbnet
xbfb vg_b busb outb ibb range_be vdd 0 buffer
xfbb outb busb range_be vdd 0 fbnet

* VIRTUAL GROUND WIRES
* Estimates as in the top level
rwdump vg_dump vg 2.06
rwsink vg_sink vg 2.58
rwtapa vg vg_a 15.5
rwtapb vg vg_b 15.5
rwsensea vg_a vg_sense 41.2
rwsenseb vg_b vg_sense 41.2

* WIRE LOADS
xwba busa 0 cparasitic c=30f
xwbb busb 0 cparasitic c=30f
xwoa outa 0 cparasitic c=50f
xwob outb 0 cparasitic c=50f
xwvg vg 0 cparasitic c=80f
xwsense vg_sense 0 cparasitic c=20f

* LOADS
* The column lines are plain 10 pF capacitors, because they do not follow the kit's MIM corner.
cload_a outa 0 10p
cload_b outb 0 10p

* PROBE
iprobe 0 busa dc 0 ac 1

* START-UP HINT
* The mirror's cascode bias is self-biased and may have a low-current solution. These
* starting values only guide the first iterations.
.nodeset v(xmir.pc)=0.55 v(xmir.nb)=0.30 v(xmir.nc)=0.68 v(xmir.pt)=0.75 v(vg)=0.11 v(vgl)=0.84

.control
set num_threads=1
set codes = ( 0 64 128 192 250 251 252 253 254 255 )
set levels = ( )
set gains = ( )
set failures = 0

foreach code $codes
  let k = $code
  alter vc7 = vd*(floor(k/128) % 2)
  alter vc6 = vd*(floor(k/64) % 2)
  alter vc5 = vd*(floor(k/32) % 2)
  alter vc4 = vd*(floor(k/16) % 2)
  alter vc3 = vd*(floor(k/8) % 2)
  alter vc2 = vd*(floor(k/4) % 2)
  alter vc1 = vd*(floor(k/2) % 2)
  alter vc0 = vd*(k % 2)

  * OPERATING POINT
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at code $code"
    set failures = 1
    set levels = ( $levels 0 )
    continue
  end
  let level = v(outa)
  let bus_error_mv = (v(busa) - v(vg_a))*1e3
  set levels = ( $levels "$&level" )
  echo "code $code: OUTA $&level V, bus off VG by $&bus_error_mv mV"
  if $code eq 255
    let headroom = vd - level
    set headroom = "$&headroom"
    let bus_error_mv = abs(bus_error_mv)
    set bus_error = "$&bus_error_mv"
  end

  * BUFFER GAIN
  * At 1 Hz the buffer's own gain is OUTA over its input difference, whatever drives the bus.
  if $code eq 0 or $code eq 128 or $code eq 255
    set plot_count = $#plots
    ac lin 1 1 1
    if $#plots eq $plot_count
      echo "error: the AC run at code $code failed"
      set failures = 1
      continue
    end
    let gain_db = db(mag(v(outa))/mag(v(vg_a) - v(busa)))
    set gain_$code = "$&gain_db"
  end
end
if $failures gt 0
  quit 1
end

* TOP STEPS
* Each of the top five steps against the mean LSB of codes 64 to 192, where the output stage
* has headroom
let lsb = ($levels[4] - $levels[2])/128
let step_251 = abs(($levels[6] - $levels[5])/lsb - 1)
let step_252 = abs(($levels[7] - $levels[6])/lsb - 1)
let step_253 = abs(($levels[8] - $levels[7])/lsb - 1)
let step_254 = abs(($levels[9] - $levels[8])/lsb - 1)
let step_255 = abs(($levels[10] - $levels[9])/lsb - 1)
echo "step errors to codes 251 to 255: $&step_251 $&step_252 $&step_253 $&step_254 $&step_255 LSB"
let worst_step = max(max(max(step_251, step_252), max(step_253, step_254)), step_255)

let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "code0_v = $levels[1]"
echo "code255_v = $levels[10]"
echo "headroom_v = $headroom"
echo "bus_error_code255_mv = $bus_error"
echo "gain_code0_db = $gain_0"
echo "gain_code128_db = $gain_128"
echo "gain_code255_db = $gain_255"
echo "top_step_error_lsb = $&worst_step"
.endc

.end
