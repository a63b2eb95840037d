MISTRIM host code steps with a calibration's trim held, after the temperature has moved

* benches/held_trim.py runs this deck after cal_step.sp on the same netlist and seed, with
* trim_hold (the trim that the search left) and moved (the temperature of the steps). The kit
* cells stand in cal_step.sp's order, so that each device gets the same mismatch draw.

.option method=gear reltol=1e-3
.csparam vddc = {vdd}
.csparam half = {vdd/2}
.csparam step_temp = {moved}

* SUPPLY
vsupply vdd 0 {vdd}

* BENCH REFERENCE
* as in the calibration bench
iref iref 0 10u
rref_source iref 0 100meg
dref_clamp 0 iref compliance
.model compliance d(is=1e-15)
xpin_iref iref 0 cparasitic c=200f                     ; pad and bench wiring

* LOGIC DRIVERS
* The same kit buffer cells as in cal_step.sp, here driven by the host's sources in place of
* the controller, which holds the trim and passes the host's codes after a search.
xbuf_code7 code7_pin code_high vdd 0 sg13g2_buf_1
xbuf_code6 code6_pin code_high vdd 0 sg13g2_buf_1
xbuf_code5 code5_pin code_high vdd 0 sg13g2_buf_1
xbuf_code4 code4_pin code_high vdd 0 sg13g2_buf_1
xbuf_code3 code3_pin code_low vdd 0 sg13g2_buf_1
xbuf_code2 code2_pin code_low vdd 0 sg13g2_buf_1
xbuf_code1 code1_pin code_low vdd 0 sg13g2_buf_1
xbuf_code0 code0_pin code_low vdd 0 sg13g2_buf_1
xbuf_trim4 trim4_pin trim4 vdd 0 sg13g2_buf_1
xbuf_trim3 trim3_pin trim3 vdd 0 sg13g2_buf_1
xbuf_trim2 trim2_pin trim2 vdd 0 sg13g2_buf_1
xbuf_trim1 trim1_pin trim1 vdd 0 sg13g2_buf_1
xbuf_trim0 trim0_pin trim0 vdd 0 sg13g2_buf_1
xbuf_mode mode_pin mode_q vdd 0 sg13g2_buf_1
xbuf_range_a range_a_pin range_a_q vdd 0 sg13g2_buf_1
xbuf_range_b range_b_pin range_b_q vdd 0 sg13g2_buf_1
xbuf_strobe strobe_pin strobe vdd 0 sg13g2_buf_1

* HOST
* Codes 0, 255, 0, 255 and 240, with edges at 0.5, 4.5, 8.5 and 12.5 us and 5 ns edges, as
* the controller's bridges give. The upper four bits follow vcode_high and the lower four
* vcode_low, each into its four buffer cells. Their DC values serve the operating points at
* the calibration temperature.
vcode_high code_high 0 dc 0 pwl(0 0 0.5u 0 0.505u {vdd} 4.5u {vdd} 4.505u 0 8.5u 0 8.505u {vdd})
vcode_low code_low 0 dc 0 pwl(0 0 0.5u 0 0.505u {vdd} 4.5u {vdd} 4.505u 0 8.5u 0 8.505u {vdd}
+ 12.5u {vdd} 12.505u 0)

* TRIM
* held at the search's result
vtrim4 trim4 0 {vdd*floor(trim_hold/16)}
vtrim3 trim3 0 {vdd*(floor(trim_hold/8) - 2*floor(trim_hold/16))}
vtrim2 trim2 0 {vdd*(floor(trim_hold/4) - 2*floor(trim_hold/8))}
vtrim1 trim1 0 {vdd*(floor(trim_hold/2) - 2*floor(trim_hold/4))}
vtrim0 trim0 0 {vdd*(trim_hold - 2*floor(trim_hold/2))}

* CONTROL PINS
* 8-bit mode, high range on both channels, no strobe
vmode mode_q 0 0
vrange_a range_a_q 0 0
vrange_b range_b_q 0 0
vstrobe strobe 0 0

* TARGET
vtarget target_source 0 0.30
rtarget target_source vtgt 1k

* IP
xip iref vtgt outa outb code7_pin code6_pin code5_pin code4_pin code3_pin code2_pin code1_pin code0_pin
+ trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin mode_pin range_a_pin range_b_pin strobe_pin dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* START-UP HINT
* as in cal_step.sp
.nodeset v(xip.xmir.pc)=0.55 v(xip.xmir.nb)=0.30 v(xip.xmir.nc)=0.68 v(xip.xmir.pt)=0.75
+ v(xip.vg)=0.11 v(xip.vgl)=0.84

* LOADS
* as in cal_step.sp
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1

* SAME CIRCUIT
* Codes 0 and 255 at the calibration temperature, which the bench compares with the levels
* that cal_step.sp settled to after its search.
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at code 0 at the calibration temperature"
  quit 1
end
let cal_zero = v(outa)
echo "cal_code0_v = $&cal_zero"
alter vcode_high dc = $&vddc
alter vcode_low dc = $&vddc
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at code 255 at the calibration temperature"
  quit 1
end
let cal_top = v(outa)
echo "cal_code255_v = $&cal_top"
alter vcode_high dc = 0
alter vcode_low dc = 0

* STEPS AT THE OTHER TEMPERATURE
option temp = $&step_temp
save v(outa) v(code7_pin) v(code0_pin)
tran 1n 16.5u 0 20n

* EDGES AT THE IP
let t_up1 = 1e30
let t_down = 1e30
let t_up2 = 1e30
let t_last = 1e30
meas tran t_up1 when v(code7_pin)=$&half rise=1 from=0.4u to=0.7u
meas tran t_down when v(code7_pin)=$&half fall=1 from=4.4u to=4.7u
meas tran t_up2 when v(code7_pin)=$&half rise=1 from=8.4u to=8.7u
meas tran t_last when v(code0_pin)=$&half fall=1 from=12.4u to=12.7u
if t_up1 gt 1e29 or t_down gt 1e29 or t_up2 gt 1e29 or t_last gt 1e29
  echo "error: a code edge at the IP was not found"
  quit 1
end

* LEVELS
* Each code is taken as settled 3.9 us after its edge, just before the next edge, and its
* drift over the microsecond before that is printed. Code 0 starts from the operating point.
set points = ( v_zero1 v_up1 v_high1 v_high1_early v_down v_zero2 v_zero2_early v_up2 v_high2 v_high2_early v_240 v_240_early )
foreach name $points
  let $name = 1e30
end
meas tran v_zero1 find v(outa) at=0.4u
let at = t_up1 + 1u
meas tran v_up1 find v(outa) at=$&at
let at = t_up1 + 3.9u
meas tran v_high1 find v(outa) at=$&at
let at = t_up1 + 2.9u
meas tran v_high1_early find v(outa) at=$&at
let at = t_down + 1u
meas tran v_down find v(outa) at=$&at
let at = t_down + 3.9u
meas tran v_zero2 find v(outa) at=$&at
let at = t_down + 2.9u
meas tran v_zero2_early find v(outa) at=$&at
let at = t_up2 + 1u
meas tran v_up2 find v(outa) at=$&at
let at = t_up2 + 3.9u
meas tran v_high2 find v(outa) at=$&at
let at = t_up2 + 2.9u
meas tran v_high2_early find v(outa) at=$&at
let at = t_last + 3.9u
meas tran v_240 find v(outa) at=$&at
let at = t_last + 2.9u
meas tran v_240_early find v(outa) at=$&at
foreach name $points
  if $name gt 1e29
    echo "error: measure $name did not run"
    quit 1
  end
end

* FIGURES
* The LSB is that of the calibrated range from the settled codes 0 and 240, below the top
* codes where the output stage may run out of headroom.
let lsb = (v_240 - v_zero1) / 240
let up1_lsb = abs(v_up1 - v_high1) / lsb
let down_lsb = abs(v_down - v_zero2) / lsb
let up2_lsb = abs(v_up2 - v_high2) / lsb
let settle_lsb = max(max(up1_lsb, down_lsb), up2_lsb)
let drift_lsb = max(max(abs(v_high1 - v_high1_early), abs(v_zero2 - v_zero2_early)), max(abs(v_high2 - v_high2_early), abs(v_240 - v_240_early))) / lsb
let lsb_mv = lsb * 1000
let headroom_mv = (vddc - v_high1) * 1000
echo "moved_code0_v = $&v_zero1"
echo "moved_code255_v = $&v_high1"
echo "moved_headroom_mv = $&headroom_mv"
echo "moved_lsb_mv = $&lsb_mv"
echo "settle_up1_lsb = $&up1_lsb"
echo "settle_down_lsb = $&down_lsb"
echo "settle_up2_lsb = $&up2_lsb"
echo "hold_drift_lsb = $&drift_lsb"
echo "settle_lsb = $&settle_lsb"
.endc
.end
