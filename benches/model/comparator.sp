MISTRIM model fit: comparator offset and hysteresis behind buffer A, from slow ramps of VTGT

.option method=gear reltol=1e-4
.include @HEADER@
.include @NETLIST@
.include @INPUTS@
.param level = {target}
.param center = 0
.param span = 80m
.param strobes = 16
.csparam vddc = {vdd}

vsupply vdd 0 {vdd}

* STROBE
* 250 ns high every 500 ns, first rising edge at 500 ns. The first strobe of a ramp is a warm-up
* and is not used, because the latch starts in either state. The source drives the clock through
* 1 kOhm, as the other benches drive their pins. Through 200 Ohm the clock node's time constant
* was about 1 ps, and the slow corner's last ramp stopped there on a timestep too small.
vclock clock_source 0 pulse(0 {vdd} 500n 5n 5n 245n 500n)
rclock clock_source clk 1k
xclock_wire clk 0 cparasitic c=5f

* CHANNEL A
* VIN is buffer A's output, held by its loop as OUTA is, so the kickback of each strobe meets the
* closed-loop output impedance on 10 pF, as in the calibration. A bench current into the bus
* stands for the ladder and puts VIN near the target. The R and C on the bus are the ladder's
* admittance at the search's nominal code in the high range, as in the comparator bench.
vvg vg 0 {node_vg}
ibias 0 ibias {bias_a}
ibus 0 bus {bus_current}
vrange range 0 0
xbuffer vg bus vin ibias range vdd 0 buffer
xfbnet vin bus range vdd 0 fbnet
xwire_bus bus 0 cparasitic c=30f
cladder bus 0 9.8p
rladder bus vg 6.3k
cload vin 0 10p
xwire_out vin 0 cparasitic c=50f

* TARGET
* VTGT comes through the 1 kOhm the IP allows. From 1 us it falls from span above VIN - center to
* span below in {strobes} strobes and rises back, so VIN - VTGT rises and then falls.
vtarget target_source 0 pwl(0 {level-center+span} 1u {level-center+span}
+ {1u+strobes*0.5u} {level-center-span} {1u+2*strobes*0.5u} {level-center+span})
rtarget target_source vtgt 1k
xdut vin vtgt clk dec vdd 0 comparator
xload dec 0 cparasitic c=5f

.control
set num_threads=1

* VIN AT THE TARGET
* The bus current comes from the buffer's sweep, so VIN sits near the target. Each decision is
* taken against VIN's operating point and the VTGT source, so the thresholds are those of the
* settled levels, with the kickback of every strobe inside them.
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point"
  quit 1
end
set vin_level = "$&v(vin)"
alterparam level = $vin_level
echo "vin = $vin_level" > @LEVEL@

* RAMPS
* Each ramp is centred on the thresholds that the one before found: 20 mV steps over
* +-80 mV, then 2 mV steps over +-14 mV, then 0.1 mV steps over +-1.6 mV. A threshold is the
* midpoint of the step where the decision turns, so it is within half a step, and each span
* leaves a step more than that. The last ramp's strobes are the result.
set spans = ( 80m 14m 1.6m )
set counts = ( 8 14 32 )
let center = 0
foreach stage 1 2 3
  set span = $spans[$stage]
  set count = $counts[$stage]
  alterparam center = $&center
  alterparam span = $span
  alterparam strobes = $count
  reset
  save v(target_source) v(dec)
  let stop = 1u + 2*$count*0.5u + 0.5u
  set plot_count = $#plots
  tran 1n $&stop 0 50n
  if $#plots eq $plot_count
    echo "error: ramp $stage did not run"
    quit 1
  end
  let half = vddc/2
  let up = 1e30
  let down = 1e30
  let previous = -1
  let k = 0
  while k lt 2*$count
    let edge = 1u + k*0.5u
    let sample = edge - 2n
    let read = edge + 400n
    let target_level = 1e30
    let decision = 1e30
    meas tran target_level find v(target_source) at=$&sample
    meas tran decision find v(dec) at=$&read
    if target_level gt 1e29 or decision gt 1e29
      echo "error: strobe $&k of ramp $stage was not measured"
      quit 1
    end
    let difference = $vin_level - target_level
    let high = decision gt half
    if k gt 0 and k lt $count and high ne previous and up gt 1e29
      let up = (difference + last_difference)/2
    end
    if k gt $count and high ne previous and down gt 1e29
      let down = (difference + last_difference)/2
    end
    if $stage eq 3
      if k eq 0
        echo "$&difference $&high" > @RESULT@
      else
        echo "$&difference $&high" >> @RESULT@
      end
    end
    let previous = high
    let last_difference = difference
    let k = k + 1
  end
  if up gt 1e29 or down gt 1e29
    echo "error: ramp $stage did not turn the decision both ways"
    quit 1
  end
  let center = (up + down)/2
  echo "ramp $stage: rising threshold $&up V, falling threshold $&down V"
end
.endc
.end
