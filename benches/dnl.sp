MISTRIM settled output of all 256 codes, 8-bit mode, high range, untrimmed

* Newton alone does not reach the operating point, so it starts with gmin stepping. Source
* stepping is faster but failed at slow for most mismatch seeds.
* xmu below 0.5 damps the trapezoidal rule, which rang point to point on long time steps.
.option reltol=1e-4 trtol=200 xmu=0.45 noopiter
.param hold = 1u
.param begin = 3u
* 1 for the low range, which no row covers (signoff sim ... --at low_range=1)
.param low_range = 0
.csparam hold = {hold}
.csparam begin = {begin}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
* A binary count, one code every {hold} from {begin}. Bit k toggles every 2^k codes.
vcode7 code7_source 0 pulse(0 {vdd} {begin+128*hold} 5n 5n {128*hold-5n} {256*hold})
vcode6 code6_source 0 pulse(0 {vdd} {begin+64*hold} 5n 5n {64*hold-5n} {128*hold})
vcode5 code5_source 0 pulse(0 {vdd} {begin+32*hold} 5n 5n {32*hold-5n} {64*hold})
vcode4 code4_source 0 pulse(0 {vdd} {begin+16*hold} 5n 5n {16*hold-5n} {32*hold})
vcode3 code3_source 0 pulse(0 {vdd} {begin+8*hold} 5n 5n {8*hold-5n} {16*hold})
vcode2 code2_source 0 pulse(0 {vdd} {begin+4*hold} 5n 5n {4*hold-5n} {8*hold})
vcode1 code1_source 0 pulse(0 {vdd} {begin+2*hold} 5n 5n {2*hold-5n} {4*hold})
vcode0 code0_source 0 pulse(0 {vdd} {begin+hold} 5n 5n {hold-5n} {2*hold})
rcode7 code7_source code7 1k
rcode6 code6_source code6 1k
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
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
rmode mode 0 1k
vrange_a range_a_source 0 {low_range*vdd}
rrange_a range_a_source range_a 1k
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
* the kit's MIM corner.
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
set codes_file = dnl_codes.txt

* LADDER BIAS AT CODE 0
* I_L is what the mirror's ladder-A outputs deliver. The ladder is drawn and its extracted
* devices are renumbered, so it is read through its nets: the bit-0 bus-end unit carries
* I_L/256 at a drain-source voltage of a fraction of a millivolt, which gives the unit's
* conductance and V_L = I_L/g. The gate current drawn from VSW is what the switch rail's pass
* device delivers beyond its clamp. The gate current drawn from VGL cannot be told apart from
* the replica's on the extracted ladder; the ladder's schematic bench prints it leg by leg.
* The buffer's share of the DNL at the major carry is 85 LSB times its input error over V_L.
op
let op_outa = v(outa)
let il = abs(@n.xip.xmir.xma1c.nsg13_lv_pmos[ids]) + abs(@n.xip.xmir.xma2c.nsg13_lv_pmos[ids])
let il = il + abs(@n.xip.xmir.xma3c.nsg13_lv_pmos[ids])
let vl = 256*(v(xip.xlad.g0m) - v(xip.xlad.n0l))
let unit_g = il/vl
let n0_vg = v(xip.ila) - v(xip.vg)
let bus_error = (v(xip.busa) - v(xip.vg_a))*1e3
let buffer_share = 85*abs(bus_error)*1e-3/vl
let gate_vsw = @n.xip.xswr.xpas.nsg13_lv_pmos[ids] - @n.xip.xswr.xclp.nsg13_lv_pmos[ids]
let gate_na = abs(gate_vsw)*1e9
let il_ua = il*1e6
let unit_g_us = unit_g*1e6
set op_outa = "$&op_outa"
set il_ua = "$&il_ua"
set unit_g_us = "$&unit_g_us"
set vl = "$&vl"
set n0_vg = "$&n0_vg"
set bus_error = "$&bus_error"
set buffer_share = "$&buffer_share"
set vgl = "$&v(xip.vgl)"
set vsw = "$&v(xip.vsw)"
set gate_na = "$&gate_na"

* STAIRCASE
* Code k is read 20 ns before the next code and again 100 ns earlier. With a tail time
* constant near 150 ns, two reads within 0.1 mV leave it within about 0.03 LSB of its final
* value. Most time points fall in the first 50 ns after each code edge, and a loose time-step
* tolerance (trtol) shortens those. Late in a hold the time step is capped at 200 ns.
* KLU is not used: with it the operating point failed for some mismatch seeds.
save v(outa)
let stop = begin + 256*hold
tran 5n $&stop 0 200n
let worst_drift = 0
let code = 0
let failures = 0
let start_level = 1e30
meas tran start_level find v(outa) at=0
if start_level gt 1e29
  let failures = failures + 1
else
  if abs(start_level - $op_outa) gt 0.1e-3
    echo "error: the transient does not start from the operating point"
    let failures = failures + 1
  end
end
while code lt 256
  let late = begin + (code + 1)*hold - 20n
  let early = late - 100n
  let level = 1e30
  let before = 1e30
  meas tran level find v(outa) at=$&late
  meas tran before find v(outa) at=$&early
  if level gt 1e29 or before gt 1e29
    let failures = failures + 1
  else
    let drift = abs(level - before)*1e3
    if drift gt worst_drift
      let worst_drift = drift
    end
    if code eq 0
      echo "$&code $&level" > $codes_file
    else
      echo "$&code $&level" >> $codes_file
    end
  end
  let code = code + 1
end

echo "il_ua = $il_ua"
echo "unit_g_us = $unit_g_us"
echo "vl_v = $vl"
echo "n0_minus_vg_v = $n0_vg"
echo "bus_error_mv = $bus_error"
echo "buffer_share_lsb = $buffer_share"
echo "vgl_v = $vgl"
echo "vsw_v = $vsw"
echo "switch_gate_na = $gate_na"
echo "settle_drift_mv = $&worst_drift"
if failures gt 0 or worst_drift gt 0.1
  echo "error: $&failures codes unmeasured or an output still moving, $codes_file removed"
  shell rm -f $codes_file
  quit 1
end
.endc

.end
