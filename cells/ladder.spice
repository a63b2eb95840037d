.subckt ladder INA INB OUTA OUTB VG
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM VGL VSW VSS

* UNIT SIZE
* W/L 1.48 with a replica of a twelfth: I_L of 30 uA is half the unit's saturation current,
* V_L 0.07 to 0.12 V over the corners
* 62 um^2 gives 0.14 % conductance sigma at the slow corner's q (AVT 3.9 mV um, beta 0.5 % um)
.param wu=9.6u lu=6.5u
* leg switch under 1 % of a unit at slow with its gate on VSW
.param wsw=16u lsw=0.13u
* series dummy: twice the leg switch, half its resistance
.param wsd=32u
* twin switches carry tens of nA behind 50 kOhm, so size does not matter
.param wtw=1u
* twin rhigh: 50 kOhm keeps most of the twin's channel capacitance off the bus above 2 MHz, and its
* 80 ns time constant lets the charge a full-scale step leaves on the twin die out within the step
.param ltr=16.9u

* TWIN SIZES
* Each twin draws its leg's gate current, fitted at tt and fast from the leg's simulated excess:
* a VGL part at the unit's length and a VSW part at the switch's length. Each is split
* into fingers of under 10 um, the width a finger the PSP model holds to.
.param wt7u=20.36u wt6u=16.37u wt6s=111.29u wt5u=22.2u wt5s=93.7u wt4u=29.26u wt4s=64.61u
.param wt3u=29.65u wt3s=36.03u wt2u=28.42u wt2s=35.18u wt1u=27.4u wt1s=29.21u wt0u=26.03u wt0s=9.45u

* GATE BIAS
* diode-connected replica at the unit's length, fed with 5 uA
XREP VGL VGL VG VSS sg13_lv_nmos w={wu/12} l={lu}
* BIT 7 AT N0
XU7A INA VGL G7M VSS sg13_lv_nmos w={wu} l={lu}
XU7B G7M VGL N7L VSS sg13_lv_nmos w={wu} l={lu}
XS7O N7L G7O OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS7V N7L G7V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XR01 INA VGL N0D VSS sg13_lv_nmos w={wu} l={lu}
XD01 N0D VSW N1 VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* TWIN OF BIT 7
XT7U T7C VGL T7C VSS sg13_lv_nmos w={wt7u} l={lu} ng=3
XT7R T7C T7R VSS rhigh w=0.5u l={ltr}
XT7O T7R G7V OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT7V T7R G7O VG VSS sg13_lv_nmos w={wtw} l={lsw}

* BIT 6 AT N1
XU6A N1 VGL G6M VSS sg13_lv_nmos w={wu} l={lu}
XU6B G6M VGL N6L VSS sg13_lv_nmos w={wu} l={lu}
XS6O N6L G6O OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS6V N6L G6V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XR12 N1 VGL N1D VSS sg13_lv_nmos w={wu} l={lu}
XD12 N1D VSW N2 VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* TWIN OF BIT 6
XT6U T6C VGL T6C VSS sg13_lv_nmos w={wt6u} l={lu} ng=3
XT6S T6C VSW T6C VSS sg13_lv_nmos w={wt6s} l={lsw} ng=12
XT6R T6C T6R VSS rhigh w=0.5u l={ltr}
XT6O T6R G6V OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT6V T6R G6O VG VSS sg13_lv_nmos w={wtw} l={lsw}

* BIT 5 AT N2
XU5A N2 VGL G5M VSS sg13_lv_nmos w={wu} l={lu}
XU5B G5M VGL N5L VSS sg13_lv_nmos w={wu} l={lu}
XS5O N5L G5O OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS5V N5L G5V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XR23 N2 VGL N2D VSS sg13_lv_nmos w={wu} l={lu}
XD23 N2D VSW N3 VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* TWIN OF BIT 5
XT5U T5C VGL T5C VSS sg13_lv_nmos w={wt5u} l={lu} ng=3
XT5S T5C VSW T5C VSS sg13_lv_nmos w={wt5s} l={lsw} ng=10
XT5R T5C T5R VSS rhigh w=0.5u l={ltr}
XT5O T5R G5V OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT5V T5R G5O VG VSS sg13_lv_nmos w={wtw} l={lsw}

* BIT 4 AT N3
XU4A N3 VGL G4M VSS sg13_lv_nmos w={wu} l={lu}
XU4B G4M VGL N4L VSS sg13_lv_nmos w={wu} l={lu}
XS4O N4L G4O OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS4V N4L G4V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2

* TWIN OF BIT 4
XT4U T4C VGL T4C VSS sg13_lv_nmos w={wt4u} l={lu} ng=3
XT4S T4C VSW T4C VSS sg13_lv_nmos w={wt4s} l={lsw} ng=7
XT4R T4C T4R VSS rhigh w=0.5u l={ltr}
XT4O T4R G4V OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT4V T4R G4O VG VSS sg13_lv_nmos w={wtw} l={lsw}

* DUAL-MODE TERMINATION AT N3
XTUA N3 VGL TUM VSS sg13_lv_nmos w={wu} l={lu}
XTUB TUM VGL TUL VSS sg13_lv_nmos w={wu} l={lu}
XTUS TUL GTERM VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2

* SPLIT
* The split switch is the dummy of the N3 to N4 series element, so it has the dummy's size.
XR34 N3 VGL N3D VSS sg13_lv_nmos w={wu} l={lu}
XSPL N3D GSPLIT INB VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* BIT 3 AT N4
XU3A INB VGL G3M VSS sg13_lv_nmos w={wu} l={lu}
XU3B G3M VGL N3L VSS sg13_lv_nmos w={wu} l={lu}
XS3A N3L G3A OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS3B N3L G3B OUTB VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS3V N3L G3V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XR45 INB VGL N4D VSS sg13_lv_nmos w={wu} l={lu}
XD45 N4D VSW N5 VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* TWIN OF BIT 3
XT3U T3C VGL T3C VSS sg13_lv_nmos w={wt3u} l={lu} ng=3
XT3S T3C VSW T3C VSS sg13_lv_nmos w={wt3s} l={lsw} ng=4
XT3R T3C T3R VSS rhigh w=0.5u l={ltr}
XT3Q T3R G3V T3M VSS sg13_lv_nmos w={wtw} l={lsw}
XT3A T3M GSPLIT OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT3B T3M GTERM OUTB VSS sg13_lv_nmos w={wtw} l={lsw}
XT3V T3R G3A VG VSS sg13_lv_nmos w={wtw} l={lsw}
XT3W T3R G3B VG VSS sg13_lv_nmos w={wtw} l={lsw}

* BIT 2 AT N5
XU2A N5 VGL G2M VSS sg13_lv_nmos w={wu} l={lu}
XU2B G2M VGL N2L VSS sg13_lv_nmos w={wu} l={lu}
XS2A N2L G2A OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS2B N2L G2B OUTB VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS2V N2L G2V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XR56 N5 VGL N5D VSS sg13_lv_nmos w={wu} l={lu}
XD56 N5D VSW N6 VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* TWIN OF BIT 2
XT2U T2C VGL T2C VSS sg13_lv_nmos w={wt2u} l={lu} ng=3
XT2S T2C VSW T2C VSS sg13_lv_nmos w={wt2s} l={lsw} ng=4
XT2R T2C T2R VSS rhigh w=0.5u l={ltr}
XT2Q T2R G2V T2M VSS sg13_lv_nmos w={wtw} l={lsw}
XT2A T2M GSPLIT OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT2B T2M GTERM OUTB VSS sg13_lv_nmos w={wtw} l={lsw}
XT2V T2R G2A VG VSS sg13_lv_nmos w={wtw} l={lsw}
XT2W T2R G2B VG VSS sg13_lv_nmos w={wtw} l={lsw}

* BIT 1 AT N6
XU1A N6 VGL G1M VSS sg13_lv_nmos w={wu} l={lu}
XU1B G1M VGL N1L VSS sg13_lv_nmos w={wu} l={lu}
XS1A N1L G1A OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS1B N1L G1B OUTB VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS1V N1L G1V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XR67 N6 VGL N6D VSS sg13_lv_nmos w={wu} l={lu}
XD67 N6D VSW N7 VSS sg13_lv_nmos w={wsd} l={lsw} ng=4

* TWIN OF BIT 1
XT1U T1C VGL T1C VSS sg13_lv_nmos w={wt1u} l={lu} ng=3
XT1S T1C VSW T1C VSS sg13_lv_nmos w={wt1s} l={lsw} ng=3
XT1R T1C T1R VSS rhigh w=0.5u l={ltr}
XT1Q T1R G1V T1M VSS sg13_lv_nmos w={wtw} l={lsw}
XT1A T1M GSPLIT OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT1B T1M GTERM OUTB VSS sg13_lv_nmos w={wtw} l={lsw}
XT1V T1R G1A VG VSS sg13_lv_nmos w={wtw} l={lsw}
XT1W T1R G1B VG VSS sg13_lv_nmos w={wtw} l={lsw}

* BIT 0 AT N7
XU0A N7 VGL G0M VSS sg13_lv_nmos w={wu} l={lu}
XU0B G0M VGL N0L VSS sg13_lv_nmos w={wu} l={lu}
XS0A N0L G0A OUTA VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS0B N0L G0B OUTB VSS sg13_lv_nmos w={wsw} l={lsw} ng=2
XS0V N0L G0V VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2

* TWIN OF BIT 0
XT0U T0C VGL T0C VSS sg13_lv_nmos w={wt0u} l={lu} ng=3
XT0S T0C VSW T0C VSS sg13_lv_nmos w={wt0s} l={lsw} ng=1
XT0R T0C T0R VSS rhigh w=0.5u l={ltr}
XT0Q T0R G0V T0M VSS sg13_lv_nmos w={wtw} l={lsw}
XT0A T0M GSPLIT OUTA VSS sg13_lv_nmos w={wtw} l={lsw}
XT0B T0M GTERM OUTB VSS sg13_lv_nmos w={wtw} l={lsw}
XT0V T0R G0A VG VSS sg13_lv_nmos w={wtw} l={lsw}
XT0W T0R G0B VG VSS sg13_lv_nmos w={wtw} l={lsw}

* TERMINATION AT N7
XEUA N7 VGL EUM VSS sg13_lv_nmos w={wu} l={lu}
XEUB EUM VGL EUL VSS sg13_lv_nmos w={wu} l={lu}
XEUS EUL VSW VG VSS sg13_lv_nmos w={wsw} l={lsw} ng=2

.ends ladder
