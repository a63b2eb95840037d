MISTRIM drawn ladder alone: leg excess currents after the leakage twins

.option reltol=1e-5

* LADDER CURRENTS
* The mirror's values at the reset trim in the high range and 8-bit mode, set for each corner
* in the configuration. In 8-bit mode the mirror steers its B source into VG, so INB gets none.
iina 0 ina_source {ina_current}
vila ina_source ina 0
iinb 0 inb 0
ivgl 0 vgl {vgl_current}

* SWITCH RAIL
* the rail's voltage under this load, behind about its output resistance at DC (1.0 to 1.6 kOhm)
vrail rail 0 {rail_voltage}
rrail rail vsw 1.3k

* SWITCH GATES
* As the drivers set them in 8-bit mode at code 0: every leg on its output bus, the split on, the
* dual-mode termination and the OUTB switches off. A gate that the code moves has a pull-up to VSW
* and a pull-down to ground, one of them 1 kOhm and the other open.
rh_g7o g7o vsw 1k
rl_g7o g7o 0 1e12
rh_g7v g7v vsw 1e12
rl_g7v g7v 0 1k
rh_g6o g6o vsw 1k
rl_g6o g6o 0 1e12
rh_g6v g6v vsw 1e12
rl_g6v g6v 0 1k
rh_g5o g5o vsw 1k
rl_g5o g5o 0 1e12
rh_g5v g5v vsw 1e12
rl_g5v g5v 0 1k
rh_g4o g4o vsw 1k
rl_g4o g4o 0 1e12
rh_g4v g4v vsw 1e12
rl_g4v g4v 0 1k
rh_g3a g3a vsw 1k
rl_g3a g3a 0 1e12
rh_g3v g3v vsw 1e12
rl_g3v g3v 0 1k
rh_g2a g2a vsw 1k
rl_g2a g2a 0 1e12
rh_g2v g2v vsw 1e12
rl_g2v g2v 0 1k
rh_g1a g1a vsw 1k
rl_g1a g1a 0 1e12
rh_g1v g1v vsw 1e12
rl_g1v g1v 0 1k
rh_g0a g0a vsw 1k
rl_g0a g0a 0 1e12
rh_g0v g0v vsw 1e12
rl_g0v g0v 0 1k
rl_g3b g3b 0 1k
rl_g2b g2b 0 1k
rl_g1b g1b 0 1k
rl_g0b g0b 0 1k
rh_gsplit gsplit vsw 1k
rl_gterm gterm 0 1k

* LADDER
* The buses sit on sources at VG, which stand for the buffers' virtual grounds.
xlad ina inb busa busb vg
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm vgl vsw 0 ladder
vvg vg 0 0.12
vbusa busa 0 0.12
vbusb busb 0 0.12

.control
set num_threads=1

* ONE-HOT CODES
* Every ladder node stays where it is when the code changes, so the bus current of any code
* is the code-0 current less the contributions of its set bits. A contribution is the leg's
* binary share of I_L plus its excess less its twin's current. The extracted ladder renumbers
* its devices, so the twins' own gate currents are not probed here.
op
set first = $curplot
let il = i(vila)
let bus0 = i(vbusa)
let contribution = vector(8)

* A set bit moves its leg from the output bus to VG, and its twin the other way. The currents
* stay as vectors in the first plot, because a printed value keeps only six digits.
set clear = ( g0a g1a g2a g3a g4o g5o g6o g7o )
set steer = ( g0v g1v g2v g3v g4v g5v g6v g7v )
foreach bit 1 2 3 4 5 6 7 8
  set off = $clear[$bit]
  set on = $steer[$bit]
  alter rh_$off = 1e12
  alter rl_$off = 1k
  alter rh_$on = 1k
  alter rl_$on = 1e12
  op
  set last = $curplot
  setplot $first
  let contribution[$bit - 1] = bus0 - {$last}.vbusa#branch
  alter rh_$off = 1k
  alter rl_$off = 1e12
  alter rh_$on = 1e12
  alter rl_$on = 1k
end

* EXCESS OF EACH LEG
let k = 7
while k ge 0
  let share = il*2^k/256
  let after = (contribution[k] - share)*1e9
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
let il_ua = il*1e6
echo "il_ua = $&il_ua"
echo "ladder_dnl_lsb = $&worst"
echo "ladder_dnl_code = $&worst_code"
.endc
.end
