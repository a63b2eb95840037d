MISTRIM model fit: ladder bus currents bit by bit, 8-bit mode

.option reltol=1e-6
.include @HEADER@
.include @NETLIST@
.include @INPUTS@

vsupply vdd 0 {vdd}

* MIRROR OUTPUTS
* I_L and the VGL replica's feed, as the mirror's run gave them
iina 0 ina {il}
iinb 0 inb 0
ivgl 0 vgl {vgl_current}

* SWITCH RAIL
xswr vgl vsw vdd 0 swrail

* SWITCH GATES
* As the drivers set them in 8-bit mode at code 0: each gate that the code moves has a pull-up
* to VSW and a pull-down to ground, one of them 1 kOhm and the other open.
rh_g7o g7o vsw 1k
rl_g7o g7o 0 1e12
rh_g7v g7v vsw 1e12
rl_g7v g7v 0 1k
rh_g6o g6o vsw 1k
rl_g6o g6o 0 1e12
rh_g6v g6v vsw 1e12
rl_g6v g6v 0 1k
rh_g5o g5o vsw 1k
rl_g5o g5o 0 1e12
rh_g5v g5v vsw 1e12
rl_g5v g5v 0 1k
rh_g4o g4o vsw 1k
rl_g4o g4o 0 1e12
rh_g4v g4v vsw 1e12
rl_g4v g4v 0 1k
rh_g3a g3a vsw 1k
rl_g3a g3a 0 1e12
rh_g3v g3v vsw 1e12
rl_g3v g3v 0 1k
rh_g2a g2a vsw 1k
rl_g2a g2a 0 1e12
rh_g2v g2v vsw 1e12
rl_g2v g2v 0 1k
rh_g1a g1a vsw 1k
rl_g1a g1a 0 1e12
rh_g1v g1v vsw 1e12
rl_g1v g1v 0 1k
rh_g0a g0a vsw 1k
rl_g0a g0a 0 1e12
rh_g0v g0v vsw 1e12
rl_g0v g0v 0 1k
rl_g3b g3b 0 1k
rl_g2b g2b 0 1k
rl_g1b g1b 0 1k
rl_g0b g0b 0 1k
rh_gsplit gsplit vsw 1k
rl_gterm gterm 0 1k

* LADDER
* The buses sit on sources at VG, which stand for the buffers' virtual grounds.
xlad ina inb busa busb vg
+ g7o g7v g6o g6v g5o g5v g4o g4v
+ g3a g3b g3v g2a g2b g2v g1a g1b g1v g0a g0b g0v
+ gsplit gterm vgl vsw 0 ladder
vvg vg 0 {node_vg}
vbusa busa 0 {node_vg}
vbusb busb 0 {node_vg}

.nodeset v(vgl)=0.82 v(vsw)=1.1

.control
set num_threads=1

* CODE 0
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at code 0"
  quit 1
end
set first = $curplot
let bus0 = i(vbusa)
let dump0 = i(vvg)
let contribution = vector(8)
echo "il_drive = $&il" > @RESULT@
echo "bus_code0 = $&bus0" >> @RESULT@
echo "dump_code0 = $&dump0" >> @RESULT@
echo "node_ina = $&v(ina)" >> @RESULT@
echo "node_vg = $&v(vg)" >> @RESULT@
echo "node_vgl = $&v(vgl)" >> @RESULT@
echo "node_vsw = $&v(vsw)" >> @RESULT@

* ONE BIT AT A TIME
* A set bit moves its leg from the output bus to VG and its twin the other way.
set clear = ( g0a g1a g2a g3a g4o g5o g6o g7o )
set steer = ( g0v g1v g2v g3v g4v g5v g6v g7v )
foreach bit 1 2 3 4 5 6 7 8
  set off = $clear[$bit]
  set on = $steer[$bit]
  alter rh_$off = 1e12
  alter rl_$off = 1k
  alter rh_$on = 1k
  alter rl_$on = 1e12
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point with gate $on set"
    quit 1
  end
  set last = $curplot
  setplot $first
  let contribution[$bit - 1] = bus0 - {$last}.vbusa#branch
  alter rh_$off = 1k
  alter rl_$off = 1e12
  alter rh_$on = 1e12
  alter rl_$on = 1k
end
let k = 0
while k lt 8
  let value = contribution[k]
  echo "contribution$&k = $&value" >> @RESULT@
  let k = k + 1
end

* CODE 255
foreach bit 1 2 3 4 5 6 7 8
  set off = $clear[$bit]
  set on = $steer[$bit]
  alter rh_$off = 1e12
  alter rl_$off = 1k
  alter rh_$on = 1k
  alter rl_$on = 1e12
end
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at code 255"
  quit 1
end
echo "bus_code255 = $&i(vbusa)" >> @RESULT@
echo "dump_code255 = $&i(vvg)" >> @RESULT@
.endc
.end
