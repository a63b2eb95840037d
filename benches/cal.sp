MISTRIM calibration in both ranges on transistors with the controller

.option method=gear reltol=1e-3

* SUPPLY
* The bench starts from the operating point with the supply up, so the controller is built
* with a 4-clock bias wait. The top bench covers the ramp and the full wait.
vsupply vdd 0 {vdd}

* BENCH REFERENCE
* 10 uA out of IREF through 100 MOhm of output resistance, with a compliance of about -0.5 V
* (the diode) and the pad's capacitance, as in the start-up bench. With an ideal source IREF
* stopped the run at slow, seed 20, when reset changed the trim in the low-range sequence.
iref iref 0 10u
rref_source iref 0 100meg
dref_clamp 0 iref compliance
.model compliance d(is=1e-15)
xpin_iref iref 0 cparasitic c=200f                     ; pad and bench wiring

* CONTROLLER, BRIDGES AND CLOCK
.include $ROOT/benches/controller_cosim.inc
.include $ROOT/benches/controller_model_short_wait.inc

* HOST
* High range: nominal code 48 loaded at 2 us, search started at 5 us and read at 29.2 us;
* then codes 0 and 255 loaded at 29.3 and 31.8 us and read at 31.7 and 34.7 us, with the
* trim that the search left. Low range: reset at 34.86 us, nominal code 64 at 36.4 us, search
* started at 39.4 us and read at 63.5 us; codes 0 and 255 loaded at 63.6 and 66.3 us and read
* at 66.2 and 69.2 us. A loaded code reaches the IP three clocks after its update edge.
* Host edges stay 60 ns after a clock edge.
vreset reset_source 0 pwl(0 0 0.56u 0 0.565u {vdd} 34.86u {vdd} 34.865u 0 35.11u 0 35.115u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 50f
vstart start_source 0 pwl(0 0 5.06u 0 5.065u {vdd} 5.31u {vdd} 5.315u 0
+ 39.36u 0 39.365u {vdd} 39.61u {vdd} 39.615u 0)
rstart start_source cal_start 1k
cstart cal_start 0 50f
vupdate update_source 0 pwl(0 0 2.06u 0 2.065u {vdd} 2.31u {vdd} 2.315u 0
+ 29.31u 0 29.315u {vdd} 29.56u {vdd} 29.565u 0
+ 31.81u 0 31.815u {vdd} 32.06u {vdd} 32.065u 0
+ 36.36u 0 36.365u {vdd} 36.61u {vdd} 36.615u 0
+ 63.56u 0 63.565u {vdd} 63.81u {vdd} 63.815u 0
+ 66.31u 0 66.315u {vdd} 66.56u {vdd} 66.565u 0)
rupdate update_source update 1k
cupdate update 0 50f
vrange range_source 0 pwl(0 0 34.86u 0 34.865u {vdd})
rrange_a range_source range_a 1k
crange_a range_a 0 50f
* din: bits 5 and 4 for code 48, bit 6 for code 64, all bits for code 255, none for code 0
vdin_48 din_48_source 0 pwl(0 0 1.9u 0 1.905u {vdd} 29.25u {vdd} 29.255u 0
+ 31.7u 0 31.705u {vdd} 34.75u {vdd} 34.755u 0 66.2u 0 66.205u {vdd})
vdin_64 din_64_source 0 pwl(0 0 31.7u 0 31.705u {vdd} 34.75u {vdd} 34.755u 0
+ 35.8u 0 35.805u {vdd} 63.5u {vdd} 63.505u 0 66.2u 0 66.205u {vdd})
vdin_255 din_255_source 0 pwl(0 0 31.7u 0 31.705u {vdd} 34.75u {vdd} 34.755u 0
+ 66.2u 0 66.205u {vdd})
rdin7 din_255_source din7 1k
rdin6 din_64_source din6 1k
rdin5 din_48_source din5 1k
rdin4 din_48_source din4 1k
rdin3 din_255_source din3 1k
rdin2 din_255_source din2 1k
rdin1 din_255_source din1 1k
rdin0 din_255_source din0 1k
cdin7 din7 0 50f
cdin6 din6 0 50f
cdin5 din5 0 50f
cdin4 din4 0 50f
cdin3 din3 0 50f
cdin2 din2 0 50f
cdin1 din1 0 50f
cdin0 din0 0 50f
rmode mode 0 1k
rrange_b range_b 0 1k

* TARGET
* 0.30 V for the high range, 0.45 V for the low range, through the 1 kOhm the IP allows
vtarget target_source 0 pwl(0 0.30 34.8u 0.30 34.81u 0.45)
rtarget target_source vtgt 1k

* IP
xip iref vtgt outa outb code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 mode_q range_a_q range_b_q strobe dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* START-UP HINT
* The mirror's cascode bias is self-biased and may have a low-current solution. These
* starting values only guide the first iterations.
.nodeset v(xip.xmir.pc)=0.55 v(xip.xmir.nb)=0.30 v(xip.xmir.nc)=0.68 v(xip.xmir.pt)=0.75
+ v(xip.vg)=0.11 v(xip.vgl)=0.84

* LOADS
* The column lines are plain 10 pF capacitors, because a column line does not follow
* the kit's MIM corner (a cap_cmim would give 9 pF at fast).
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
save v(outa) v(vtgt) v(cal_done) v(cal_err) v(busy)
+ v(cal_code7) v(cal_code6) v(cal_code5) v(cal_code4) v(cal_code3) v(cal_code2) v(cal_code1) v(cal_code0)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(code7) v(code0)
* The time step is capped at 20 ns: with 50 ns, three of 60 runs (slow seeds 2 and 12, fast
* seed 10) stopped with "Timestep too small" at a controller output edge (note on the
* calibration bench's time step).
tran 2n 69.3u 0 20n

* trace for the datasheet's calibration plot
wrdata cal_trace.txt v(outa) v(vtgt)

* A measure that fails keeps its old value, so each one starts from a mark that is checked.
set measures_high = ( pre_high tgt_pre_high post_high tgt_high done_high err_high c7h c6h c5h c4h c3h c2h c1h c0h t4h t3h t2h t1h t0h )
set measures_ends = ( code0_high code0_high_c7 code0_high_c0 code255_high code255_high_c7 code255_high_c0 code0_low code0_low_c7 code0_low_c0 code255_low code255_low_c7 code255_low_c0 )
set measures_low = ( pre_low tgt_pre_low post_low tgt_low done_low err_low c7l c6l c5l c4l c3l c2l c1l c0l t4l t3l t2l t1l t0l )
foreach name $measures_high $measures_low $measures_ends
  let $name = 1e30
end

* HIGH RANGE
meas tran pre_high find v(outa) at=4.9u
meas tran tgt_pre_high find v(vtgt) at=4.9u
meas tran post_high find v(outa) at=29.2u
meas tran tgt_high find v(vtgt) at=29.2u
meas tran done_high find v(cal_done) at=29.2u
meas tran err_high find v(cal_err) at=29.2u
meas tran c7h find v(cal_code7) at=29.2u
meas tran c6h find v(cal_code6) at=29.2u
meas tran c5h find v(cal_code5) at=29.2u
meas tran c4h find v(cal_code4) at=29.2u
meas tran c3h find v(cal_code3) at=29.2u
meas tran c2h find v(cal_code2) at=29.2u
meas tran c1h find v(cal_code1) at=29.2u
meas tran c0h find v(cal_code0) at=29.2u
meas tran t4h find v(trim4) at=29.2u
meas tran t3h find v(trim3) at=29.2u
meas tran t2h find v(trim2) at=29.2u
meas tran t1h find v(trim1) at=29.2u
meas tran t0h find v(trim0) at=29.2u

* LOW RANGE
meas tran pre_low find v(outa) at=39.2u
meas tran tgt_pre_low find v(vtgt) at=39.2u
meas tran post_low find v(outa) at=63.5u
meas tran tgt_low find v(vtgt) at=63.5u
meas tran done_low find v(cal_done) at=63.5u
meas tran err_low find v(cal_err) at=63.5u
meas tran c7l find v(cal_code7) at=63.5u
meas tran c6l find v(cal_code6) at=63.5u
meas tran c5l find v(cal_code5) at=63.5u
meas tran c4l find v(cal_code4) at=63.5u
meas tran c3l find v(cal_code3) at=63.5u
meas tran c2l find v(cal_code2) at=63.5u
meas tran c1l find v(cal_code1) at=63.5u
meas tran c0l find v(cal_code0) at=63.5u
meas tran t4l find v(trim4) at=63.5u
meas tran t3l find v(trim3) at=63.5u
meas tran t2l find v(trim2) at=63.5u
meas tran t1l find v(trim1) at=63.5u
meas tran t0l find v(trim0) at=63.5u

* CODES 0 AND 255 WITH THE TRIM THAT EACH SEARCH LEFT
meas tran code0_high find v(outa) at=31.7u
meas tran code0_high_c7 find v(code7) at=31.7u
meas tran code0_high_c0 find v(code0) at=31.7u
meas tran code255_high find v(outa) at=34.7u
meas tran code255_high_c7 find v(code7) at=34.7u
meas tran code255_high_c0 find v(code0) at=34.7u
meas tran code0_low find v(outa) at=66.2u
meas tran code0_low_c7 find v(code7) at=66.2u
meas tran code0_low_c0 find v(code0) at=66.2u
meas tran code255_low find v(outa) at=69.2u
meas tran code255_low_c7 find v(code7) at=69.2u
meas tran code255_low_c0 find v(code0) at=69.2u

* FIGURES
foreach name $measures_high $measures_low $measures_ends
  if $name gt 1e29
    echo "error: measure $name did not run"
    quit 1
  end
end

* The search must have finished cleanly: a run without CAL_DONE, or with CAL_ERR, prints no error figure.
let half = 0.6
set unclean = 0
let code_high = (c7h gt half)*128 + (c6h gt half)*64 + (c5h gt half)*32 + (c4h gt half)*16 + (c3h gt half)*8 + (c2h gt half)*4 + (c1h gt half)*2 + (c0h gt half)
let trim_high = (t4h gt half)*16 + (t3h gt half)*8 + (t2h gt half)*4 + (t1h gt half)*2 + (t0h gt half)
let code_low = (c7l gt half)*128 + (c6l gt half)*64 + (c5l gt half)*32 + (c4l gt half)*16 + (c3l gt half)*8 + (c2l gt half)*4 + (c1l gt half)*2 + (c0l gt half)
let trim_low = (t4l gt half)*16 + (t3l gt half)*8 + (t2l gt half)*4 + (t1l gt half)*2 + (t0l gt half)
let precal_high_mv = abs(pre_high - tgt_pre_high) * 1000
let precal_low_mv = abs(pre_low - tgt_pre_low) * 1000
echo "precal_high_mv = $&precal_high_mv"
echo "precal_low_mv = $&precal_low_mv"
echo "code_high = $&code_high"
echo "trim_high = $&trim_high"
echo "code_low = $&code_low"
echo "trim_low = $&trim_low"
* steps left between each search's trim and the nearer end of 0 to 31
let margin_high = trim_high
if 31 - trim_high lt margin_high
  let margin_high = 31 - trim_high
end
let trim_margin = margin_high
if trim_low lt trim_margin
  let trim_margin = trim_low
end
if 31 - trim_low lt trim_margin
  let trim_margin = 31 - trim_low
end
echo "trim_margin = $&trim_margin"
* The loaded code must have reached the IP when each end is read.
if code0_high_c7 gt half | code0_high_c0 gt half | code0_low_c7 gt half | code0_low_c0 gt half
  echo "error: code 0 was not at the IP when it was read"
  quit 1
end
if code255_high_c7 lt half | code255_high_c0 lt half | code255_low_c7 lt half | code255_low_c0 lt half
  echo "error: code 255 was not at the IP when it was read"
  quit 1
end
echo "code0_high_v = $&code0_high"
echo "code255_high_v = $&code255_high"
echo "code0_low_v = $&code0_low"
echo "code255_low_v = $&code255_low"
if done_high gt half & err_high lt half
  let error_high_mv = abs(post_high - tgt_high) * 1000
  echo "error_high_mv = $&error_high_mv"
else
  echo "high-range search did not finish cleanly"
  set unclean = 1
end
if done_low gt half & err_low lt half
  let error_low_mv = abs(post_low - tgt_low) * 1000
  echo "error_low_mv = $&error_low_mv"
else
  echo "low-range search did not finish cleanly"
  set unclean = 1
end
if $unclean eq 1
  quit 1
end
.endc
.end
