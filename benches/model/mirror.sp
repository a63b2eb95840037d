MISTRIM model fit: mirror outputs, 8-bit mode, high range, trim at reset and at every trim code

.option reltol=1e-6
.include @HEADER@
.include @NETLIST@
.include @INPUTS@
.csparam vddc = {vdd}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* OUTPUTS
* Each output sits on a source at the potential its block gives it. N0 and VGL come from the
* ladder's run once it has been made, and from the typical corner's values before that.
vila ila 0 {node_ina}
vilb ilb 0 {node_ina}
vivg ivg 0 {node_vg}
viba iba 0 0.3
vibb ibb 0 0.3
vibv ibv 0 0.3
vvgl vgl 0 {node_vgl}
vvg vg 0 {node_vg}

* CONTROL
vmode mode 0 0
vrange_a range_a 0 0
vrange_b range_b 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0

xmir iref ila ilb ivg iba ibb ibv vgl vg mode trim4 trim3 trim2 trim1 trim0 vdd 0 mirror

.nodeset v(xmir.pc)=0.55 v(xmir.nb)=0.30 v(xmir.nc)=0.68 v(xmir.pt)=0.75

.control
set num_threads=1
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point"
  quit 1
end
echo "il = $&i(vila)" > @RESULT@
echo "vgl_current = $&i(vvgl)" >> @RESULT@
echo "vg_current = $&i(vivg)" >> @RESULT@
echo "dump_current = $&i(vvg)" >> @RESULT@
echo "bias_a = $&i(viba)" >> @RESULT@
echo "bias_vg = $&i(vibv)" >> @RESULT@

* TRIM LAW
* I_L at every trim code, with the outputs where they are
set sources = ( vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 )
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = 0
  foreach source $sources
    let level = vddc*(floor($trim/2^bit) % 2)
    alter $source dc = $&level
    let bit = bit + 1
  end
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at trim $trim"
    quit 1
  end
  if $trim eq 0
    echo "$trim $&i(vila)" > @TRIMS@
  else
    echo "$trim $&i(vila)" >> @TRIMS@
  end
end
.endc
.end
