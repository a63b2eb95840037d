MISTRIM model fit: buffer A with its feedback network, driven by a bus current, in one range

.option reltol=1e-6 vntol=1e-9
.include @HEADER@
.include @NETLIST@
.include @INPUTS@

vsupply vdd 0 {vdd}
vvg vg 0 {node_vg}
ibias 0 ibias {bias_a}

* BUS CURRENT
* The ladder's current flows into the bus, so a larger current pulls the output down.
ibus 0 bus dc 0 ac 1
vrange range 0 {range_level}
xbuffer vg bus out ibias range vdd 0 buffer
xfbnet out bus range vdd 0 fbnet
xwire_bus bus 0 cparasitic c=30f
cload out 0 10p
xwire_out out 0 cparasitic c=50f

.control
set num_threads=1

* TRANSFER
* Bus currents from the ladder's code 255 to its code 0 and a little beyond, then two far
* outside that span, where the output sits at its limits.
let low = bus_low - 0.02*(bus_high - bus_low)
let high = bus_high + 0.02*(bus_high - bus_low)
let points = 17
let k = 0
while k lt points
  let current = low + (high - low)*k/(points - 1)
  alter ibus dc = $&current
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at a bus current of $&current A"
    quit 1
  end
  let error = v(bus) - v(vg)
  if k eq 0
    echo "$&current $&v(out) $&error" > @RESULT@
  else
    echo "$&current $&v(out) $&error" >> @RESULT@
  end
  let k = k + 1
end

* OUTPUT RANGE
alter ibus dc = -60e-6
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point with the output at its top"
  quit 1
end
echo "vg = $&v(vg)" > @RANGE@
echo "out_max = $&v(out)" >> @RANGE@
alter ibus dc = 90e-6
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point with the output at its bottom"
  quit 1
end
echo "out_min = $&v(out)" >> @RANGE@

* BANDWIDTH
* closed-loop transimpedance at mid-span into the 10 pF load
let middle = (bus_low + bus_high)/2
alter ibus dc = $&middle
set plot_count = $#plots
ac dec 40 1k 100meg
if $#plots eq $plot_count
  echo "error: no AC sweep"
  quit 1
end
let magnitude = abs(v(out))
let half_power = magnitude[0]/sqrt(2)
let bandwidth = -1
meas ac bandwidth when magnitude=$&half_power fall=1
if bandwidth lt 0
  echo "error: the bandwidth was not measured"
  quit 1
end
echo "bandwidth = $&bandwidth" >> @RANGE@
.endc
.end
