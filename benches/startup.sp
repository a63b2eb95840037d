MISTRIM bias start-up from a slow supply ramp

* The mirror's start is a fast regenerative edge. With the default truncation control ngspice
* stalled there on some mismatch seeds at slow, so trtol is 1.
.option method=gear reltol=1e-4 trtol=1
.param tramp=100u

* SUPPLY
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* BENCH REFERENCE
* The bench draws 10 uA out of IREF as the supply rises, through 100 MOhm of output resistance
* and with a compliance of about -0.5 V (the diode), as a source-measure unit would. An ideal
* source would drag a dead IREF to any negative voltage.
iref_source iref 0 pwl(0 0 {tramp} 10u)
rref_source iref 0 100meg
dref_clamp 0 iref compliance
.model compliance d(is=1e-15)
xpin_iref iref 0 cparasitic c=200f                     ; pad and bench wiring

* CODE 0, 8-BIT MODE, HIGH RANGE, TRIM AT RESET (10)
rcode7 code7 0 1k
rcode6 code6 0 1k
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rtrim4 trim4 0 1k
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 vdd trim1 1k
rtrim0 trim0 0 1k
rmode mode 0 1k
rrange_a range_a 0 1k
rrange_b range_b 0 1k
rstrobe strobe 0 1k
rtarget vtgt 0 1k

* IP
xip iref vtgt outa outb code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 mode range_a range_b strobe dec vdd 0 mistrim
.include $ROOT/cells/mistrim.spice

* LOADS
cload_a outa 0 10p
cload_b outb 0 10p
xload_dec dec 0 cparasitic c=5f

.control
set num_threads=1
set failures = 0
set worst_time = 0
set worst_ila = 1e30
set worst_nc = 1e30
set worst_device = 0

* RAMPS
* In high range the ladder takes the 16-unit and the 48-unit sources. The start time is counted
* from the end of the ramp and is 0 when the mirror is up before the supply is.
foreach ramp 100u 1m
  alterparam tramp = $ramp
  reset

  * A reset drops the saved device currents, so the list is given again.
  save v(vdd) v(iref) v(xip.xmir.nc) v(xip.xmir.pc) v(outa)
  + @n.xip.xmir.xma1c.nsg13_lv_pmos[ids] @n.xip.xmir.xma2c.nsg13_lv_pmos[ids]
  + @n.xip.xmir.xmsu.nsg13_lv_nmos[ids]
  let ramp_end = $ramp
  let stop = ramp_end + 50u
  set plot_count = $#plots
  * The time step is capped at 1 us on the ramps. The start itself is a fast edge, which the
  * tight truncation control resolves.
  tran 0.1u $&stop 0 1u
  if $#plots eq $plot_count
    echo "ramp $ramp: the transient failed"
    set failures = 1
    continue
  end
  let ila = abs(@n.xip.xmir.xma1c.nsg13_lv_pmos[ids] + @n.xip.xmir.xma2c.nsg13_lv_pmos[ids])*1e6
  let device = @n.xip.xmir.xmsu.nsg13_lv_nmos[ids]*1e9
  let ila_end = -1
  let nc_end = -1
  let device_end = 1e30
  let rise = -1
  let iref_end = -1
  meas tran ila_end find ila at=$&stop
  meas tran iref_end find v(iref) at=$&stop
  meas tran nc_end find v(xip.xmir.nc) at=$&stop
  meas tran device_end find device at=$&stop
  let threshold = 0.9*ila_end
  meas tran rise when ila=threshold cross=last
  if ila_end lt 0 or nc_end lt 0 or device_end gt 1e29
    echo "ramp $ramp: a measure failed"
    set failures = 1
    continue
  end
  let delay_us = 0
  if rise gt ramp_end
    let delay_us = (rise - ramp_end)*1e6
  end
  if rise lt 0
    let delay_us = 1e30
  end
  let device_na = abs(device_end)
  echo "ramp $ramp: IREF at $&iref_end V, ILA $&ila_end uA, NC $&nc_end V, 90 % at $&rise s, start-up device $&device_na nA"
  if delay_us gt $worst_time
    set worst_time = "$&delay_us"
  end
  if ila_end lt $worst_ila
    set worst_ila = "$&ila_end"
  end
  if nc_end lt $worst_nc
    set worst_nc = "$&nc_end"
  end
  if device_na gt $worst_device
    set worst_device = "$&device_na"
  end
end

* FIGURES
if $failures eq 0
  echo "startup_time_us = $worst_time"
  echo "startup_ila_ua = $worst_ila"
  echo "startup_nc_v = $worst_nc"
  echo "startup_device_na = $worst_device"
else
  quit 1
end
.endc
.end
