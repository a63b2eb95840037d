MISTRIM model fit: virtual ground against its dump current

.option reltol=1e-6
.include @HEADER@
.include @NETLIST@
.include @INPUTS@

vsupply vdd 0 {vdd}
ireference 0 ivg {vg_current}
ibias 0 ibias {bias_vg}

* DUMP CURRENT
* The sense input sits on VG, as the buffers' taps carry no current.
idump 0 vg 10u
xvgr vg vg ivg ibias vdd 0 vgref
xwire vg 0 cparasitic c=80f

.control
set num_threads=1
set currents = ( 10e-6 30e-6 50e-6 )
set first = 1
foreach current $currents
  alter idump = $current
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at $current"
    quit 1
  end
  if $first eq 1
    echo "$current $&v(vg)" > @RESULT@
    set first = 0
  else
    echo "$current $&v(vg)" >> @RESULT@
  end
end
.endc
.end
