MISTRIM ladder alone: leg excess currents before and after the leakage twins

.option reltol=1e-5

* SUPPLY, REFERENCE AND BIAS
vsupply vdd 0 {vdd}
iref iref 0 10u
.csparam vd = {vdd}

* CODE, MODE AND RANGE
vc7 c7s 0 0
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc7 c7s c7 1k
rc6 c6s c6 1k
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rmode mode 0 1k
rrange_a range_a 0 1k
rrange_b range_b 0 1k
* trim at its reset value, 10
rt4 t4 0 1k
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 vdd 1k
rt0 t0 0 1k

* MIRROR, DRIVERS AND LADDER
* The buses sit on sources at VG, which stand for the buffers' virtual grounds. The ladder's
* input current passes an ammeter so that each leg can be compared with its binary share.
xmir iref ila_mirror ilb ivg iba ibb ibv vgl vg mode t4 t3 t2 t1 t0 vdd 0 mirror
vila ila_mirror ila 0
xdrv c7 c6 c5 c4 c3 c2 c1 c0 mode
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm range_b range_be vsw vdd 0 drivers
xlad ila ilb busa busb vg
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm vgl vsw 0 ladder
xswr vgl vsw vdd 0 swrail
vvg vg 0 0.12
vbusa busa 0 0.12
vbusb busb 0 0.12

* BIAS LOADS
* the regulator's, buffers' and regulator bias inputs as diodes of the same size
xdvg ivg ivg 0 0 sg13_lv_nmos w=6u l=2u
xdba iba iba 0 0 sg13_lv_nmos w=6u l=2u
xdbb ibb ibb 0 0 sg13_lv_nmos w=6u l=2u
xdbv ibv ibv 0 0 sg13_lv_nmos w=6u l=2u

.control
set num_threads=1
set failures = 0

* ONE-HOT CODES
* Every ladder node stays where it is when the code changes, so the bus current of any code
* is the code-0 current less the contributions of its set bits. A contribution is the leg's
* binary share of I_L plus its excess less its twin's current.
op
let il = i(vila)
let bus0 = i(vbusa)
let twin7 = @n.xlad.xt7u.nsg13_lv_nmos[ige]
let twin6 = @n.xlad.xt6u.nsg13_lv_nmos[ige] + @n.xlad.xt6s.nsg13_lv_nmos[ige]
let twin5 = @n.xlad.xt5u.nsg13_lv_nmos[ige] + @n.xlad.xt5s.nsg13_lv_nmos[ige]
let twin4 = @n.xlad.xt4u.nsg13_lv_nmos[ige] + @n.xlad.xt4s.nsg13_lv_nmos[ige]
let twin3 = @n.xlad.xt3u.nsg13_lv_nmos[ige] + @n.xlad.xt3s.nsg13_lv_nmos[ige]
let twin2 = @n.xlad.xt2u.nsg13_lv_nmos[ige] + @n.xlad.xt2s.nsg13_lv_nmos[ige]
let twin1 = @n.xlad.xt1u.nsg13_lv_nmos[ige] + @n.xlad.xt1s.nsg13_lv_nmos[ige]
let twin0 = @n.xlad.xt0u.nsg13_lv_nmos[ige] + @n.xlad.xt0s.nsg13_lv_nmos[ige]
set twins = ( $&twin0 $&twin1 $&twin2 $&twin3 $&twin4 $&twin5 $&twin6 $&twin7 )
set il = "$&il"
set bus0 = "$&bus0"

* Each operating point makes a new plot, so the results are kept as variables.
set contributions = ( )
foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
  alter $source = vd
  op
  let contribution = $bus0 - i(vbusa)
  set contributions = ( $contributions $&contribution )
  alter $source = 0
end
let contribution = vector(8)
let twin = vector(8)
let k = 0
foreach value $contributions
  let contribution[k] = $value
  let k = k + 1
end
let k = 0
foreach value $twins
  let twin[k] = $value
  let k = k + 1
end

* EXCESS OF EACH LEG
let k = 7
let worst_after = 0
while k ge 0
  let share = $il*2^k/256
  let after = (contribution[k] - share)*1e9
  let before = after + twin[k]*1e9
  echo "excess_before_na_bit$&k = $&before"
  echo "excess_after_na_bit$&k = $&after"
  let k = k - 1
end

* LINEARITY OF THE BUS CURRENT
* DNL at every code from the contributions, against the end-point LSB
let code = 1
let lsb = 0
let k = 0
while k lt 8
  let lsb = lsb + contribution[k]/255
  let k = k + 1
end
let worst = 0
while code lt 256
  let step = 0
  let k = 0
  while k lt 8
    let now = floor(code/2^k) % 2
    let past = floor((code - 1)/2^k) % 2
    let step = step + (now - past)*contribution[k]
    let k = k + 1
  end
  let dnl = abs(step/lsb - 1)
  if dnl gt worst
    let worst = dnl
    let worst_code = code
  end
  let code = code + 1
end
let il_ua = $il*1e6
echo "il_ua = $&il_ua"
echo "ladder_dnl_lsb = $&worst"
echo "ladder_dnl_code = $&worst_code"
.endc
.end
