MISTRIM buffer A input error at codes 0 and 255, 8-bit mode, untrimmed

.option reltol=1e-4
* 1 for the low range (signoff sim ... --at low_range=1)
.param low_range = 0
.csparam vddc = {vdd}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref iref 0 10u

* CODE
* One source for all eight bits, stepped by alter between the operating points. The dnl
* bench has a source for each bit; the order of the mismatched instances is what must agree.
vcode code_source 0 0
rcode7 code_source code7 1k
rcode6 code_source code6 1k
rcode5 code_source code5 1k
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k
xpin_code7 code7 0 cparasitic c=50f
xpin_code6 code6 0 cparasitic c=50f
xpin_code5 code5 0 cparasitic c=50f
xpin_code4 code4 0 cparasitic c=50f
xpin_code3 code3 0 cparasitic c=50f
xpin_code2 code2 0 cparasitic c=50f
xpin_code1 code1 0 cparasitic c=50f
xpin_code0 code0 0 cparasitic c=50f

* TRIM AT RESET (10)
vhigh high_source 0 {vdd}
rtrim4 trim4 0 1k
rtrim3 high_source trim3 1k
rtrim2 trim2 0 1k
rtrim1 high_source trim1 1k
rtrim0 trim0 0 1k
xpin_trim4 trim4 0 cparasitic c=50f
xpin_trim3 trim3 0 cparasitic c=50f
xpin_trim2 trim2 0 cparasitic c=50f
xpin_trim1 trim1 0 cparasitic c=50f
xpin_trim0 trim0 0 cparasitic c=50f

* MODE, RANGE AND STROBE
rmode mode 0 1k
vrange_a range_a_source 0 {low_range*vdd}
rrange_a range_a_source range_a 1k
rrange_b range_b 0 1k
rstrobe strobe 0 1k
xpin_mode mode 0 cparasitic c=50f
xpin_range_a range_a 0 cparasitic c=50f
xpin_range_b range_b 0 cparasitic c=50f
xpin_strobe strobe 0 cparasitic c=50f

* TARGET
vtarget target_source 0 0.30
rtarget target_source vtgt 1k

* IP
xip iref vtgt outa outb code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 mode range_a range_b strobe dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* START-UP HINT
* as in the dnl bench
.nodeset v(xip.xmir.pc)=0.55 v(xip.xmir.nb)=0.30 v(xip.xmir.nc)=0.68 v(xip.xmir.pt)=0.75
+ v(xip.vg)=0.11 v(xip.vgl)=0.84

* LOADS
* The same instances in the same order as in the dnl bench, so that a seed draws the same
* mismatch in both.
cload_a outa 0 10p
cload_b outb 0 10p
xwire_a outa 0 cparasitic c=50f
xwire_b outb 0 cparasitic c=50f
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
set failures = 0

* CODE 0
* V_L as in the dnl bench: I_L over the conductance of the bit-0 unit
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at code 0"
  quit 1
end
let il = @n.xip.xlad.xu7b.nsg13_lv_nmos[ids] + @n.xip.xlad.xu6b.nsg13_lv_nmos[ids]
let il = il + @n.xip.xlad.xu5b.nsg13_lv_nmos[ids] + @n.xip.xlad.xu4b.nsg13_lv_nmos[ids]
let il = il + @n.xip.xlad.xu3b.nsg13_lv_nmos[ids] + @n.xip.xlad.xu2b.nsg13_lv_nmos[ids]
let il = il + @n.xip.xlad.xu1b.nsg13_lv_nmos[ids] + @n.xip.xlad.xu0b.nsg13_lv_nmos[ids]
let il = il + @n.xip.xlad.xeub.nsg13_lv_nmos[ids] + @n.xip.xlad.xtub.nsg13_lv_nmos[ids]
let vl = il/@n.xip.xlad.xu0b.nsg13_lv_nmos[gds]
let error0 = (v(xip.busa) - v(xip.vg_a))*1e3
let out0 = v(outa)
set vl = "$&vl"
set error0 = "$&error0"
set out0 = "$&out0"

* CODE 255
alter vcode = vddc
set plot_count = $#plots
op
if $#plots eq $plot_count
  echo "error: no operating point at code 255"
  quit 1
end
let error255 = (v(xip.busa) - v(xip.vg_a))*1e3
set error255 = "$&error255"
set out255 = "$&v(outa)"

* FIGURES
let share0 = 85*abs($error0)*1e-3/$vl
let share255 = 85*abs($error255)*1e-3/$vl
echo "vl_v = $vl"
echo "outa_code0_v = $out0"
echo "outa_code255_v = $out255"
echo "error_code0_mv = $error0"
echo "error_code255_mv = $error255"
echo "share_code0_lsb = $&share0"
echo "share_code255_lsb = $&share255"
.endc

.end
