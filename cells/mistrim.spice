.subckt mistrim IREF VTGT OUTA OUTB
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE RANGE_A RANGE_B STROBE DEC VDD VSS

* BIAS
XMIR IREF ILA ILB IVG IBA IBB IBV VGL VG_DUMP MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS mirror
XVGR VG_SINK VG_SENSE IVG IBV VDD VSS vgref

* LADDER
XDRV CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MODE
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM RANGE_B RANGE_BE VSW VDD VSS drivers
XLAD ILA ILB BUSA BUSB VG_DUMP
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM VGL VSW VSS ladder
XSWR VGL VSW VDD VSS swrail

* CHANNEL A
XBFA VG_A BUSA OUTA IBA RANGE_A VDD VSS buffer
XFBA OUTA BUSA RANGE_A VDD VSS fbnet

* CHANNEL B
XBFB VG_B BUSB OUTB IBB RANGE_BE VDD VSS buffer
XFBB OUTB BUSB RANGE_BE VDD VSS fbnet

* VIRTUAL GROUND
* The dump bus, the sink and the two buffer taps are separate wires that meet at VG. The taps
* carry no current, so the regulator senses there and the drop on the dump and sink wires stays
* inside its loop. The resistors are wire estimates, because the extraction gives capacitance
* only. Sheet resistance is the kit's high-end Metal2 to Metal5 figure of 0.103 Ohm/sq.
RWDUMP VG_DUMP VG 2.06                                      ; dump bus, Metal3, 160 um by 8 um
RWSINK VG_SINK VG 2.58                                      ; to the sink, Metal3, 100 um by 4 um
RWTAPA VG VG_A 15.5                                         ; to buffer A, Metal2, 150 um by 1 um
RWTAPB VG VG_B 15.5                                         ; to buffer B, Metal2, 150 um by 1 um
RWSENSEA VG_A VG_SENSE 41.2                                 ; sense, Metal2, 200 um by 0.5 um
RWSENSEB VG_B VG_SENSE 41.2                                 ; equal to RWSENSEA

* CALIBRATION
XCMP OUTA VTGT STROBE DEC VDD VSS comparator

* WIRE LOADS
* bus routes from the ladder to the buffers and the output pins
XWBA BUSA VSS cparasitic c=30f
XWBB BUSB VSS cparasitic c=30f
XWOA OUTA VSS cparasitic c=50f
XWOB OUTB VSS cparasitic c=50f
XWVG VG VSS cparasitic c=80f
XWSENSE VG_SENSE VSS cparasitic c=20f                       ; both sense wires
.ends mistrim
