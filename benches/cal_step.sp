MISTRIM host code steps to and from code 255 after the high-range calibration

.option method=gear reltol=1e-3
.csparam vddc = {vdd}
.csparam half = {vdd/2}

* SUPPLY
* The bench starts from the operating point with the supply up, so the controller is built
* with a 4-clock bias wait.
vsupply vdd 0 {vdd}

* BENCH REFERENCE
* as in the calibration bench
iref iref 0 10u
rref_source iref 0 100meg
dref_clamp 0 iref compliance
.model compliance d(is=1e-15)
xpin_iref iref 0 cparasitic c=200f                     ; pad and bench wiring

* CONTROLLER, BRIDGES AND CLOCK
.include $ROOT/benches/controller_cosim.inc
.include $ROOT/benches/controller_model_short_wait.inc

* LOGIC DRIVERS
* Every controller output reaches the IP through a kit buffer cell, as it would from the
* controller's own cells.
xbuf_code7 code7_pin code7 vdd 0 sg13g2_buf_1
xbuf_code6 code6_pin code6 vdd 0 sg13g2_buf_1
xbuf_code5 code5_pin code5 vdd 0 sg13g2_buf_1
xbuf_code4 code4_pin code4 vdd 0 sg13g2_buf_1
xbuf_code3 code3_pin code3 vdd 0 sg13g2_buf_1
xbuf_code2 code2_pin code2 vdd 0 sg13g2_buf_1
xbuf_code1 code1_pin code1 vdd 0 sg13g2_buf_1
xbuf_code0 code0_pin code0 vdd 0 sg13g2_buf_1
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
* Search started at 2.06 us and read at 26.2 us. The host then writes codes 0, 255, 0 and
* 255 at 26.31, 30.31, 34.31 and 38.31 us; each reaches the IP three clocks after its update
* edge and is held 4 us. Host edges stay 60 ns after a clock edge.
vreset reset_source 0 pwl(0 0 0.56u 0 0.565u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 50f
vstart start_source 0 pwl(0 0 2.06u 0 2.065u {vdd} 2.31u {vdd} 2.315u 0)
rstart start_source cal_start 1k
cstart cal_start 0 50f
vupdate update_source 0 pwl(0 0
+ 26.31u 0 26.315u {vdd} 26.56u {vdd} 26.565u 0
+ 30.31u 0 30.315u {vdd} 30.56u {vdd} 30.565u 0
+ 34.31u 0 34.315u {vdd} 34.56u {vdd} 34.565u 0
+ 38.31u 0 38.315u {vdd} 38.56u {vdd} 38.565u 0)
rupdate update_source update 1k
cupdate update 0 50f
* every bit of din: low for code 0, high for code 255
vdin din_source 0 pwl(0 0 30.2u 0 30.205u {vdd} 34.2u {vdd} 34.205u 0 38.2u 0 38.205u {vdd})
rdin7 din_source din7 1k
rdin6 din_source din6 1k
rdin5 din_source din5 1k
rdin4 din_source din4 1k
rdin3 din_source din3 1k
rdin2 din_source din2 1k
rdin1 din_source din1 1k
rdin0 din_source din0 1k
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
xip iref vtgt outa outb code7_pin code6_pin code5_pin code4_pin code3_pin code2_pin code1_pin code0_pin
+ trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin mode_pin range_a_pin range_b_pin strobe_pin dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* START-UP HINT
* The mirror's cascode bias is self-biased and may have a low-current solution. These
* starting values only guide the first iterations.
.nodeset v(xip.xmir.pc)=0.55 v(xip.xmir.nb)=0.30 v(xip.xmir.nc)=0.68 v(xip.xmir.pt)=0.75
+ v(xip.vg)=0.11 v(xip.vgl)=0.84

* LOADS
* plain 10 pF column lines, as in the calibration bench
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
save v(outa) v(vtgt) v(code7_pin) v(code0_pin) v(cal_done) v(cal_err) v(busy)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* time step capped at 20 ns, as in the calibration bench; a 1 ns print step, because with 2 ns
* one seed at slow stopped at a controller output edge (note on the calibration bench's time step)
tran 1n 43.1u 0 20n

* SEARCH
* A measure that fails keeps its old value, so each one starts from a mark that is checked.
set measures = ( post tgt done err t4 t3 t2 t1 t0 )
foreach name $measures
  let $name = 1e30
end
meas tran post find v(outa) at=26.2u
meas tran tgt find v(vtgt) at=26.2u
meas tran done find v(cal_done) at=26.2u
meas tran err find v(cal_err) at=26.2u
meas tran t4 find v(trim4) at=26.2u
meas tran t3 find v(trim3) at=26.2u
meas tran t2 find v(trim2) at=26.2u
meas tran t1 find v(trim1) at=26.2u
meas tran t0 find v(trim0) at=26.2u
foreach name $measures
  if $name gt 1e29
    echo "error: measure $name did not run"
    quit 1
  end
end
if done lt half or err gt half
  echo "error: the search did not finish cleanly"
  quit 1
end
let trim_high = (t4 gt half)*16 + (t3 gt half)*8 + (t2 gt half)*4 + (t1 gt half)*2 + (t0 gt half)
let error_high_mv = abs(post - tgt) * 1000
echo "trim_high = $&trim_high"
echo "error_high_mv = $&error_high_mv"

* CODE EDGES AT THE IP
* code 0 reaches the IP near 27.06 us, 255 near 31.06 us, 0 near 35.06 us, 255 near 39.06 us
let t_up1 = 1e30
let t_down = 1e30
let t_up2 = 1e30
meas tran t_up1 when v(code7_pin)=$&half rise=1 from=30.5u to=31.5u
meas tran t_down when v(code7_pin)=$&half fall=1 from=34.5u to=35.5u
meas tran t_up2 when v(code7_pin)=$&half rise=1 from=38.5u to=39.5u
if t_up1 gt 1e29 or t_down gt 1e29 or t_up2 gt 1e29
  echo "error: a code edge at the IP was not found"
  quit 1
end

* LEVELS
* Each code is taken as settled 3.9 us after its edge, just before the next edge, and its
* drift over the microsecond before that is printed. Code 0's first hold ends at t_up1.
set points = ( v_zero1 v_zero1_early v_up1 v_high1 v_high1_early v_down v_zero2 v_zero2_early v_up2 v_high2 v_high2_early )
foreach name $points
  let $name = 1e30
end
let at = t_up1 - 0.1u
meas tran v_zero1 find v(outa) at=$&at
let at = t_up1 - 1.1u
meas tran v_zero1_early find v(outa) at=$&at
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
foreach name $points
  if $name gt 1e29
    echo "error: measure $name did not run"
    quit 1
  end
end

* FIGURES
* The LSB is that of the calibrated range, from the settled codes 0 and 255 of the first pair.
let lsb = (v_high1 - v_zero1) / 255
let up1_lsb = abs(v_up1 - v_high1) / lsb
let down_lsb = abs(v_down - v_zero2) / lsb
let up2_lsb = abs(v_up2 - v_high2) / lsb
let settle_lsb = max(max(up1_lsb, down_lsb), up2_lsb)
let drift_lsb = max(max(abs(v_zero1 - v_zero1_early), abs(v_high1 - v_high1_early)), max(abs(v_zero2 - v_zero2_early), abs(v_high2 - v_high2_early))) / lsb
let lsb_mv = lsb * 1000
let headroom_mv = (vddc - v_high1) * 1000
echo "code0_v = $&v_zero1"
echo "code255_v = $&v_high1"
echo "headroom_mv = $&headroom_mv"
echo "lsb_mv = $&lsb_mv"
echo "settle_up1_lsb = $&up1_lsb"
echo "settle_down_lsb = $&down_lsb"
echo "settle_up2_lsb = $&up2_lsb"
echo "hold_drift_lsb = $&drift_lsb"
echo "settle_lsb = $&settle_lsb"
.endc
.end
