MISTRIM whole circuit from a supply ramp through calibration and host steps

.option method=gear reltol=1e-4
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 1u {vdd})
* The bench reference rises with the supply, so no current is forced into an unpowered mirror.
iref iref 0 pwl(0 0 1u 10u)

* CONTROLLER, BRIDGES AND CLOCK
.include $ROOT/benches/controller_cosim.inc
.include $ROOT/benches/controller_model.inc

* HOST
* Calibration is requested 2 us after reset, inside the 20 us bias wait, so the held start is used.
* Host edges sit 60 ns after a clock edge to stay off it.
vreset reset_source 0 pwl(0 0 1.56u 0 1.565u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 50f
vstart start_source 0 pwl(0 0 3.56u 0 3.565u {vdd} 4.06u {vdd} 4.065u 0)
rstart start_source cal_start 1k
cstart cal_start 0 50f
vupdate update_source 0 pwl(0 0
+ 47.06u 0 47.065u {vdd} 47.31u {vdd} 47.315u 0
+ 52.06u 0 52.065u {vdd} 52.31u {vdd} 52.315u 0
+ 57.06u 0 57.065u {vdd} 57.31u {vdd} 57.315u 0
+ 62.06u 0 62.065u {vdd} 62.31u {vdd} 62.315u 0
+ 67.06u 0 67.065u {vdd} 67.31u {vdd} 67.315u 0)
rupdate update_source update 1k
cupdate update 0 50f
* host code: 0 at 47 us, 255 at 52 us, 0 at 57 us, 127 at 62 us, 128 at 67 us
vdin_high din_high_source 0 pwl(0 0 51.9u 0 51.905u {vdd} 56.9u {vdd} 56.905u 0 66.9u 0 66.905u {vdd})
vdin_low din_low_source 0 pwl(0 0 51.9u 0 51.905u {vdd} 56.9u {vdd} 56.905u 0 61.9u 0 61.905u {vdd} 66.9u {vdd} 66.905u 0)
rdin7 din_high_source din7 1k
rdin6 din_low_source din6 1k
rdin5 din_low_source din5 1k
rdin4 din_low_source din4 1k
rdin3 din_low_source din3 1k
rdin2 din_low_source din2 1k
rdin1 din_low_source din1 1k
rdin0 din_low_source din0 1k
cdin7 din7 0 50f
cdin6 din6 0 50f
cdin5 din5 0 50f
cdin4 din4 0 50f
cdin3 din3 0 50f
cdin2 din2 0 50f
cdin1 din1 0 50f
cdin0 din0 0 50f
rmode mode 0 1k
rrange_a range_a 0 1k
rrange_b range_b 0 1k

* TARGET
vtarget target_source 0 0.30
rtarget target_source vtgt 1k

* IP
xip iref vtgt outa outb code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 mode_q range_a_q range_b_q strobe dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* LOADS
* The column lines are plain 10 pF capacitors, because a column line does not follow
* the kit's MIM corner (a cap_cmim would give 9 pF at fast).
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f                       ; the logic input that reads DEC

.control
set num_threads=1
save v(outa) v(outb) v(vtgt) v(code7) v(code0) v(cal_done) v(busy) v(cal_err) v(vdd)
tran 2n 72u 0 10n

* CALIBRATION
* A measure that fails keeps its old value, so each one starts from a mark that is checked.
let postcal = 1e30
let target = 1e30
let done = 1e30
let error = 1e30
let busy_level = 1e30
let done_end = 1e30
let error_end = 1e30
let busy_end = 1e30
meas tran postcal find v(outa) at=46.9u
meas tran target find v(vtgt) at=46.9u
meas tran done find v(cal_done) at=46.9u
meas tran error find v(cal_err) at=46.9u
meas tran busy_level find v(busy) at=46.9u
meas tran done_end find v(cal_done) at=71.9u
meas tran error_end find v(cal_err) at=71.9u
meas tran busy_end find v(busy) at=71.9u
let measured = postcal lt 1e29 and target lt 1e29 and done lt 1e29 and error lt 1e29
let measured = measured and busy_level lt 1e29 and done_end lt 1e29 and error_end lt 1e29 and busy_end lt 1e29
if measured eq 0
  echo "error: a calibration measurement did not run"
  quit 1
end

* The settling figure stands only on a clean calibration: CAL_DONE high, CAL_ERR and BUSY low,
* both before the host steps and when the last level is read.
let cal_done_level = done gt half and done_end gt half
let cal_err_level = error gt half or error_end gt half
let busy_high = busy_level gt half or busy_end gt half
echo "cal_done = $&cal_done_level"
echo "cal_err = $&cal_err_level"
echo "busy = $&busy_high"
if cal_done_level eq 0 or cal_err_level eq 1 or busy_high eq 1
  echo "error: the calibration did not finish cleanly, so settle_lsb is not printed"
  quit 1
end
let cal_error_mv = abs(postcal - target) * 1000
echo "cal_error_mv = $&cal_error_mv"

* CODE CHANGES
let t_up = 1e30
let t_down = 1e30
let t_mid = 1e30
meas tran t_up when v(code7)=$&half rise=1 from=52u to=53u
meas tran t_down when v(code7)=$&half fall=1 from=57u to=58u
meas tran t_mid when v(code7)=$&half rise=1 from=67u to=68u
if t_up gt 1e29 or t_down gt 1e29 or t_mid gt 1e29
  echo "error: a code change was not found"
  quit 1
end

* SETTLED LEVELS
let v_code0 = 1e30
let v_code255 = 1e30
let v_code0b = 1e30
let v_code127 = 1e30
let v_code128 = 1e30
meas tran v_code0 find v(outa) at=51.9u
meas tran v_code255 find v(outa) at=56.9u
meas tran v_code0b find v(outa) at=61.9u
meas tran v_code127 find v(outa) at=66.9u
meas tran v_code128 find v(outa) at=71.9u

* ONE MICROSECOND AFTER EACH CHANGE
let at_up = t_up + 1u
let at_down = t_down + 1u
let at_mid = t_mid + 1u
let v_up = 1e30
let v_down = 1e30
let v_mid = 1e30
meas tran v_up find v(outa) at=$&at_up
meas tran v_down find v(outa) at=$&at_down
meas tran v_mid find v(outa) at=$&at_mid
let measured = v_code0 lt 1e29 and v_code255 lt 1e29 and v_code0b lt 1e29 and v_code127 lt 1e29
let measured = measured and v_code128 lt 1e29 and v_up lt 1e29 and v_down lt 1e29 and v_mid lt 1e29
if measured eq 0
  echo "error: an output level was not measured"
  quit 1
end

let lsb = (v_code255 - v_code0) / 255
let err_up = abs(v_up - v_code255) / lsb
let err_down = abs(v_down - v_code0b) / lsb
let err_mid = abs(v_mid - v_code128) / lsb
let settle_lsb = max(max(err_up, err_down), err_mid)
let lsb_mv = lsb * 1000
let step_mid_lsb = (v_code128 - v_code127) / lsb
echo "lsb_mv = $&lsb_mv"
echo "settle_up_lsb = $&err_up"
echo "settle_down_lsb = $&err_down"
echo "settle_mid_lsb = $&err_mid"
echo "step_127_128_lsb = $&step_mid_lsb"
echo "settle_lsb = $&settle_lsb"
.endc
.end
