MISTRIM Verilog-A model: settled output of all 256 codes, 8-bit mode, high range, trim at reset

.include @HEADER@
.include @PARAMS@
.csparam vddc = {vdd}

vsupply vdd 0 {vdd}

* CODE
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* MIRROR AND VIRTUAL GROUND
* The mirror's B source is steered into VG in 8-bit mode. The regulator is its level at no
* dump current behind its DC output resistance.
idump 0 vg {mirror_dump}
vvg vg_level 0 {vg_level}
rvg vg_level vg {vg_resistance}

* CHANNEL A
nladder busa vg code7 code6 code5 code4 code3 code2 code1 code0 0 ladder_model
.model ladder_model mistrim_ladder il={ladder_il} total={ladder_total} offset={ladder_offset}
+ weight7={ladder_weight7} weight6={ladder_weight6} weight5={ladder_weight5}
+ weight4={ladder_weight4} weight3={ladder_weight3} weight2={ladder_weight2}
+ weight1={ladder_weight1} weight0={ladder_weight0} conductance={ladder_conductance}
+ threshold={vdd/2} width=0.02
nbuffer vg busa outa 0 0 buffer_model
.model buffer_model mistrim_buffer rf={buffer_rf} rg={buffer_rg} gain={buffer_gain}
+ offset={buffer_offset} bandwidth={buffer_bandwidth} out_min={buffer_out_min}
+ out_max={buffer_out_max}
cload_a outa 0 10p

* CALIBRATION
* The strobe is held high, so the decision follows OUTA.
vtarget target_source 0 @TARGET@
rtarget target_source vtgt 1k
ncomparator outa vtgt vdd dec vdd 0 comparator_model
.model comparator_model mistrim_comparator offset={comparator_offset}
+ hysteresis={comparator_hysteresis}

.control
set num_threads=1
let code = 0
while code lt 256
  let bit = 0
  while bit lt 8
    let level = vddc*(floor(code/2^bit) % 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  set plot_count = $#plots
  op
  if $#plots eq $plot_count
    echo "error: no operating point at code $&code"
    quit 1
  end
  let decision = v(dec)/vddc
  if code eq 0
    echo "$&code $&v(outa)" > @RESULT@
    echo "$&code $&decision" > @DECISIONS@
  else
    echo "$&code $&v(outa)" >> @RESULT@
    echo "$&code $&decision" >> @DECISIONS@
  end
  let code = code + 1
end
.endc
.end
