MISTRIM controller in ngspice through d_cosim with Icarus

* CONTROLLER, BRIDGES AND CLOCK
.include $ROOT/benches/controller_cosim.inc
.include $ROOT/benches/controller_model.inc

* SUPPLY
vsupply vdd 0 {vdd}

* HOST PINS
vreset reset_source 0 pwl(0 0 1.1u 0 1.105u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 50f

vstart start_source 0 pwl(0 0 6.1u 0 6.105u {vdd} 6.6u {vdd} 6.605u 0)
rstart start_source cal_start 1k
cstart cal_start 0 50f

rmode mode 0 1k
rrange_a range_a 0 1k
rrange_b range_b 0 1k
rupdate update 0 1k
rdin7 din7 0 1k
rdin6 din6 0 1k
rdin5 din5 0 1k
rdin4 din4 0 1k
rdin3 din3 0 1k
rdin2 din2 0 1k
rdin1 din1 0 1k
rdin0 din0 0 1k

* CHANNEL STAND-IN
* Binary-weighted resistors sum the code bits to vdd*code/255, which a second
* adc_bridge compares with the target. This checks the link only.
rw7 code7 outa 10k
rw6 code6 outa 20k
rw5 code5 outa 40k
rw4 code4 outa 80k
rw3 code3 outa 160k
rw2 code2 outa 320k
rw1 code1 outa 640k
rw0 code0 outa 1280k
couta outa 0 100f

vtarget target_source 0 0.3
rtarget target_source vtgt 1k
ctarget vtgt 0 10p

acompare [%vd(outa vtgt)] [comp_level_d] to_decision
.model to_decision adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
adecision [comp_level_d] [comp_level] to_analog
rdecision comp_level dec 1k
cdecision dec 0 50f

* CAL_CODE READOUT
rc7 cal_code7 cal_sum 10k
rc6 cal_code6 cal_sum 20k
rc5 cal_code5 cal_sum 40k
rc4 cal_code4 cal_sum 80k
rc3 cal_code3 cal_sum 160k
rc2 cal_code2 cal_sum 320k
rc1 cal_code1 cal_sum 640k
rc0 cal_code0 cal_sum 1280k
ccal_sum cal_sum 0 100f

* TRIM READOUT
rt4 trim4 trim_sum 10k
rt3 trim3 trim_sum 20k
rt2 trim2 trim_sum 40k
rt1 trim1 trim_sum 80k
rt0 trim0 trim_sum 160k
ctrim_sum trim_sum 0 100f

.control
set num_threads=1
save v(vdd) v(cal_sum) v(trim_sum) v(busy) v(cal_done) v(cal_err) v(strobe) v(outa)
tran 5n 50u
meas tran supply find v(vdd) at=49u
meas tran cal_level find v(cal_sum) at=49u
meas tran trim_level find v(trim_sum) at=49u
meas tran done_level find v(cal_done) at=49u
meas tran err_level find v(cal_err) at=49u
meas tran busy_rise when v(busy)=0.5 rise=1
meas tran done_rise when v(cal_done)=0.5 rise=1
let cal_code = floor(cal_level / supply * 255 + 0.5)
let trim = floor(trim_level / supply * 31 + 0.5)
let expected_code = floor(0.3 / supply * 255)
let cal_done = floor(done_level / supply + 0.5)
let cal_err = floor(err_level / supply + 0.5)
let busy_rise_us = busy_rise * 1e6
let done_rise_us = done_rise * 1e6
print cal_code expected_code trim cal_done cal_err busy_rise_us done_rise_us
.endc

.end
