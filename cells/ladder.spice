.subckt ladder INA INB OUTA OUTB VG
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM VDD VSS

* UNIT SIZE
* W/L 0.61 gives 170 uS per unit at the bus end (VG 0.12 V, gate at VDD), so V_L = 30 uA / 170 uS = 0.17 V
* WL 50 um^2 gives about 0.13 % conductance sigma at q 0.5 V (AVT 3.9 mV um, beta 0.5 % um)
.param wu=5.5u lu=9u
* leg switch about 1.2 % of a unit at tt, 1.6 % at slow
.param wsw=10u lsw=0.13u
* series dummy: twice the leg switch, half its resistance, in two fingers (the model holds to 10 um a finger)
.param wsd=20u

* BIT 7 AT N0
XU7A INA VDD G7M VSS sg13_lv_nmos w={wu} l={lu}
XU7B G7M VDD N7L VSS sg13_lv_nmos w={wu} l={lu}
XS7O N7L G7O OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS7V N7L G7V VG VSS sg13_lv_nmos w={wsw} l={lsw}
XR01 INA VDD N0D VSS sg13_lv_nmos w={wu} l={lu}
XD01 N0D VDD N1 VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 6 AT N1
XU6A N1 VDD G6M VSS sg13_lv_nmos w={wu} l={lu}
XU6B G6M VDD N6L VSS sg13_lv_nmos w={wu} l={lu}
XS6O N6L G6O OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS6V N6L G6V VG VSS sg13_lv_nmos w={wsw} l={lsw}
XR12 N1 VDD N1D VSS sg13_lv_nmos w={wu} l={lu}
XD12 N1D VDD N2 VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 5 AT N2
XU5A N2 VDD G5M VSS sg13_lv_nmos w={wu} l={lu}
XU5B G5M VDD N5L VSS sg13_lv_nmos w={wu} l={lu}
XS5O N5L G5O OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS5V N5L G5V VG VSS sg13_lv_nmos w={wsw} l={lsw}
XR23 N2 VDD N2D VSS sg13_lv_nmos w={wu} l={lu}
XD23 N2D VDD N3 VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 4 AT N3
XU4A N3 VDD G4M VSS sg13_lv_nmos w={wu} l={lu}
XU4B G4M VDD N4L VSS sg13_lv_nmos w={wu} l={lu}
XS4O N4L G4O OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS4V N4L G4V VG VSS sg13_lv_nmos w={wsw} l={lsw}

* DUAL-MODE TERMINATION AT N3
XTUA N3 VDD TUM VSS sg13_lv_nmos w={wu} l={lu}
XTUB TUM VDD TUL VSS sg13_lv_nmos w={wu} l={lu}
XTUS TUL GTERM VG VSS sg13_lv_nmos w={wsw} l={lsw}

* SPLIT
* The split switch is the dummy of the N3 to N4 series element, so it has the dummy's size.
XR34 N3 VDD N3D VSS sg13_lv_nmos w={wu} l={lu}
XSPL N3D GSPLIT INB VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 3 AT N4
XU3A INB VDD G3M VSS sg13_lv_nmos w={wu} l={lu}
XU3B G3M VDD N3L VSS sg13_lv_nmos w={wu} l={lu}
XS3A N3L G3A OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS3B N3L G3B OUTB VSS sg13_lv_nmos w={wsw} l={lsw}
XS3V N3L G3V VG VSS sg13_lv_nmos w={wsw} l={lsw}
XR45 INB VDD N4D VSS sg13_lv_nmos w={wu} l={lu}
XD45 N4D VDD N5 VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 2 AT N5
XU2A N5 VDD G2M VSS sg13_lv_nmos w={wu} l={lu}
XU2B G2M VDD N2L VSS sg13_lv_nmos w={wu} l={lu}
XS2A N2L G2A OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS2B N2L G2B OUTB VSS sg13_lv_nmos w={wsw} l={lsw}
XS2V N2L G2V VG VSS sg13_lv_nmos w={wsw} l={lsw}
XR56 N5 VDD N5D VSS sg13_lv_nmos w={wu} l={lu}
XD56 N5D VDD N6 VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 1 AT N6
XU1A N6 VDD G1M VSS sg13_lv_nmos w={wu} l={lu}
XU1B G1M VDD N1L VSS sg13_lv_nmos w={wu} l={lu}
XS1A N1L G1A OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS1B N1L G1B OUTB VSS sg13_lv_nmos w={wsw} l={lsw}
XS1V N1L G1V VG VSS sg13_lv_nmos w={wsw} l={lsw}
XR67 N6 VDD N6D VSS sg13_lv_nmos w={wu} l={lu}
XD67 N6D VDD N7 VSS sg13_lv_nmos w={wsd} l={lsw} ng=2

* BIT 0 AT N7
XU0A N7 VDD G0M VSS sg13_lv_nmos w={wu} l={lu}
XU0B G0M VDD N0L VSS sg13_lv_nmos w={wu} l={lu}
XS0A N0L G0A OUTA VSS sg13_lv_nmos w={wsw} l={lsw}
XS0B N0L G0B OUTB VSS sg13_lv_nmos w={wsw} l={lsw}
XS0V N0L G0V VG VSS sg13_lv_nmos w={wsw} l={lsw}

* TERMINATION AT N7
XEUA N7 VDD EUM VSS sg13_lv_nmos w={wu} l={lu}
XEUB EUM VDD EUL VSS sg13_lv_nmos w={wu} l={lu}
XEUS EUL VDD VG VSS sg13_lv_nmos w={wsw} l={lsw}

* WIRE LOADS
* estimates for a common-centroid array about 150 um across
XWA OUTA VSS cparasitic c=60f
XWB OUTB VSS cparasitic c=40f
XWG VG VSS cparasitic c=60f
XWIA INA VSS cparasitic c=10f
XWIB INB VSS cparasitic c=10f
.ends ladder
