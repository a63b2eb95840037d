MISTRIM model fit: comparator offset and hysteresis from slow ramps

.option method=gear reltol=1e-4
.include @HEADER@
.include @NETLIST@
.include @INPUTS@

vsupply vdd 0 {vdd}

* STROBE
* 250 ns high every 500 ns, first rising edge at 500 ns
vclock clock_source 0 pulse(0 {vdd} 500n 5n 5n 245n 500n)
rclock clock_source clk 200
xclock_wire clk 0 cparasitic c=5f

* INPUTS
* VTGT comes through the 1 kOhm the IP allows. VIN ramps from {span} below it to {span}
* above in {strobes} strobes, and back.
vtarget target_source 0 {target}
rtarget target_source vtgt 1k
vin vin 0 pwl(0 {target-span} 0.5u {target-span} {0.5u+strobes*0.5u} {target+span}
+ {0.5u+2*strobes*0.5u} {target-span})
xdut vin vtgt clk dec vdd 0 comparator
xload dec 0 cparasitic c=5f

.control
set num_threads=1
save v(vin) v(vtgt) v(dec)
let stop = 0.5u + 2*strobes*0.5u + 0.5u
tran 1n $&stop
let half = vddc/2
let k = 0
while k lt 2*strobes
  let edge = 0.5u + k*0.5u
  let sample = edge - 2n
  let read = edge + 400n
  let vin_level = 1e30
  let vtgt_level = 1e30
  let decision = -1
  meas tran vin_level find v(vin) at=$&sample
  meas tran vtgt_level find v(vtgt) at=$&sample
  meas tran decision find v(dec) at=$&read
  if vin_level gt 1e29 or vtgt_level gt 1e29 or decision lt 0
    echo "error: strobe $&k was not measured"
    quit 1
  end
  let difference = vin_level - vtgt_level
  let high = decision gt half
  if k eq 0
    echo "$&difference $&high" > @RESULT@
  else
    echo "$&difference $&high" >> @RESULT@
  end
  let k = k + 1
end
.endc
.end
