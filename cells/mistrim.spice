.subckt mistrim IREF VTGT OUTA OUTB
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM3 TRIM2 TRIM1 TRIM0 MODE RANGE_A RANGE_B STROBE DEC VDD VSS

* BIAS
XMIR IREF ILA ILB IVG IBA IBB IBV VGL VSW VG MODE RANGE_A RANGE_B TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS mirror
XVGR VG IVG IBV VDD VSS vgref

* LADDER
XDRV CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MODE
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM RANGE_B RANGE_BE VSW VDD VSS drivers
XLAD ILA ILB BUSA BUSB VG
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM VGL VSW VDD VSS ladder

* CHANNEL A
XBFA VG BUSA OUTA IBA VDD VSS buffer
XFBA OUTA BUSA RANGE_A VDD VSS fbnet

* CHANNEL B
XBFB VG BUSB OUTB IBB VDD VSS buffer
XFBB OUTB BUSB RANGE_BE VDD VSS fbnet

* CALIBRATION
XCMP OUTA VTGT STROBE DEC VDD VSS comparator

* WIRE LOADS
* bus routes from the ladder to the buffers and the output pins
XWBA BUSA VSS cparasitic c=30f
XWBB BUSB VSS cparasitic c=30f
XWOA OUTA VSS cparasitic c=50f
XWOB OUTB VSS cparasitic c=50f
XWVG VG VSS cparasitic c=80f
.ends mistrim
