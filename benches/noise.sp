MISTRIM noise estimate from .noise: buffer A at the high-range calibration point and the comparator's input pair

.csparam vd = {vdd}
.csparam half = {vdd/2}

* SUPPLY
vsupply vdd 0 {vdd}

* LOGIC LEVELS
* Code 48, 8-bit mode, high range. The trim is set in the control section.
vcode_high code_high 0 {vdd}
rc7 code7 0 1k
rc6 code6 0 1k
rc5 code_high code5 1k
rc4 code_high code4 1k
rc3 code3 0 1k
rc2 code2 0 1k
rc1 code1 0 1k
rc0 code0 0 1k
rmode mode 0 1k
rrange_a range_a 0 1k
rrange_b range_b 0 1k
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
* the comparator idles in reset
rstrobe strobe 0 1k

* REFERENCE AND TARGET
* The reference is the noise analysis' input source, so its AC value is 1. VTGT comes
* through the 1 kOhm the IP allows onto the comparator's own 10 pF.
iref iref 0 dc 10u ac 1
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

* COMPARATOR IN THE INTEGRATION PHASE
* The comparator is a clocked circuit and ngspice has no periodic noise analysis, so its figure
* is an estimate from .noise of a static bias that stands for the integration phase. This copy
* has its strobe held high, so the tail conducts and the reset devices are off. Its internal
* nodes are reached by their flattened names. Both pair drains are held at 0.15 V, the middle of
* their swing before the latch pMOS conduct, and both latch outputs at their reset level, through
* noiseless resistors so that the clamps add no noise. The pair's noise current then flows in
* the clamps, and .noise refers it to VIN.
vfront_in front_in 0 0.30 ac 1
vfront_tgt front_tgt 0 0.30
vfront_clock front_clock 0 {vdd}
xfront front_in front_tgt front_clock front_dec vdd 0 comparator
vdrain drain_level 0 0.15
rdrain1 xfront.x1 drain_level 1k noisy=0
rdrain2 xfront.x2 drain_level 1k noisy=0
rlatch1 xfront.outn 0 1k noisy=0
rlatch2 xfront.outp 0 1k noisy=0

* COMPARATOR TIMING
* A third comparator strobed once, 1 mV apart, gives the length of the integration phase.
vtiming_in timing_in 0 0.30
vtiming_tgt timing_tgt 0 0.299
vtiming_clock timing_clock 0 pulse(0 {vdd} 5n 1n 1n 200n 400n)
xtiming timing_in timing_tgt timing_clock timing_dec vdd 0 comparator

* RESISTOR CHECK
* R_f alone, to confirm that the kit's rppd makes thermal noise in .noise
iresistor 0 resistor dc 1u ac 1
xresistor resistor 0 0 rppd w=1u l=104.04u b=0
iideal 0 ideal dc 0 ac 1
rideal ideal 0 26.8k

.control
set num_threads=1

* TRIM
* five steps at code 48 against 0.30 V, as in the calibration's trim search
set trim = 0
foreach weight 16 8 4 2 1
  let trial = $trim + $weight
  alter vt4 = vd*(floor(trial/16) % 2)
  alter vt3 = vd*(floor(trial/8) % 2)
  alter vt2 = vd*(floor(trial/4) % 2)
  alter vt1 = vd*(floor(trial/2) % 2)
  alter vt0 = vd*(trial % 2)
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at trim $&trial"
    quit 1
  end
  if v(outa) le 0.30
    set trim = "$&trial"
  end
end
let trial = $trim
alter vt4 = vd*(floor(trial/16) % 2)
alter vt3 = vd*(floor(trial/8) % 2)
alter vt2 = vd*(floor(trial/4) % 2)
alter vt1 = vd*(floor(trial/2) % 2)
alter vt0 = vd*(trial % 2)
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at trim $trim"
  quit 1
end

* OPERATING POINT
* The bus must sit within 2 mV of VG, or buffer A's loop is not closed.
let outa_v = v(outa)
let bus_error_mv = abs(v(xip.busa) - v(xip.vg))*1e3
let pair_current_ua = abs(i(vdrain))*1e6
let drain_v = v(xfront.x1)
echo "outa_v = $&outa_v"
echo "trim = $trim"
echo "bus_error_mv = $&bus_error_mv"
echo "pair_current_ua = $&pair_current_ua"
echo "drain_v = $&drain_v"
if bus_error_mv gt 2
  echo "error: the bus is off VG"
  quit 1
end

* INTEGRATION TIME
* The integration phase runs from the tail's turn-on (clkn at VDD/2) until the first latch
* output passes 100 mV, by which the latch pMOS conduct. The save list is dropped again
* afterwards, because .noise saves nothing while one is set.
save v(xtiming.clkn) v(xtiming.outn)
tran 0.05n 80n
delete all
let strobe_at = -1
let latch_at = -1
meas tran strobe_at when v(xtiming.clkn)=$&half fall=1
meas tran latch_at when v(xtiming.outn)=0.1 rise=1
if strobe_at lt 0 or latch_at lt 0
  echo "error: the integration phase was not measured"
  quit 1
end
let integration = latch_at - strobe_at
set integration = "$&integration"

* BUFFER AND TARGET
* Noise from 10 Hz to 100 MHz, far past buffer A's closed-loop bandwidth of about 1 MHz.
* Noise slower than the search shifts the calibrated level just as fast noise does, so the
* band starts well below the search rate.
set plot_count = $#plots
noise v(outa) iref dec 20 10 100meg
if $#plots eq $plot_count
  echo "error: the noise run at OUTA failed"
  quit 1
end
set buffer_noise = "$&onoise_total"
set plot_count = $#plots
noise v(vtgt) iref dec 20 10 100meg
if $#plots eq $plot_count
  echo "error: the noise run at VTGT failed"
  quit 1
end
set target_noise = "$&onoise_total"

* COMPARATOR
* The pair's noise current is integrated on the drain nodes for the integration time T, which
* weights the input-referred density with sinc^2(pi f T), an equivalent noise bandwidth of
* 1/(2T) for white noise. The weighted density is summed by trapezoids from 10 Hz to 300 MHz,
* about ten nulls past 1/T.
set plot_count = $#plots
noise v(xfront.x1, xfront.x2) vfront_in dec 100 10 300meg
if $#plots eq $plot_count
  echo "error: the noise run of the comparator failed"
  quit 1
end
set spectra = const
set totals = const
foreach name $plots
  set spectra = "$totals"
  set totals = "$name"
end
setplot $spectra
let f = frequency
let last = length(f) - 1
let before = last - 1
let x = pi*f*$integration
let weighted = inoise_spectrum^2*(sin(x)/x)^2
let steps = f[1,$&last] - f[0,$&before]
let areas = (weighted[1,$&last] + weighted[0,$&before])/2*steps
let comparator_noise = sqrt(mean(areas)*length(areas))
let band = (f ge 1meg) and (f le 10meg)
let white = mean(inoise_spectrum*band)/mean(band)
set comparator_noise = "$&comparator_noise"
set comparator_density = "$&white"

* RESISTOR
* The rppd against an ideal resistor of its own value, at the corner's temperature
op
let resistance = v(resistor)/1u
alter rideal = $&resistance
noise v(resistor) iresistor dec 1 1meg 10meg
set poly_noise = "$&onoise_total"
noise v(ideal) iideal dec 1 1meg 10meg
let poly_noise_ratio = $poly_noise/onoise_total

* FIGURES
* Every figure is an estimate from .noise. ngspice has no periodic noise analysis, so the
* comparator's figure comes from its input pair held in the integration phase, and leaves out
* the latch's own noise and the clocked circuit's noise folding.
let integration_ns = $integration*1e9
let buffer_noise_uv = $buffer_noise*1e6
let target_noise_uv = $target_noise*1e6
let comparator_density_nv = $comparator_density*1e9
let comparator_noise_uv = $comparator_noise*1e6
let noise_3sigma_mv = 3*sqrt($buffer_noise^2 + $target_noise^2 + $comparator_noise^2)*1e3
echo "integration_ns = $&integration_ns"
echo "buffer_noise_uv = $&buffer_noise_uv"
echo "target_noise_uv = $&target_noise_uv"
echo "comparator_density_nv = $&comparator_density_nv"
echo "comparator_noise_uv = $&comparator_noise_uv"
echo "poly_noise_ratio = $&poly_noise_ratio"
echo "noise_3sigma_mv = $&noise_3sigma_mv"
.endc
.end
