.subckt drivers B7 B6 B5 B4 B3 B2 B1 B0 MODE
+ G7O G7V G6O G6V G5O G5V G4O G4V
+ G3A G3B G3V G2A G2B G2V G1A G1B G1V G0A G0B G0V
+ GSPLIT GTERM RANGE_B RANGE_BE VSW VDD VSS

* Every switch gate rises through a strong pMOS and falls through a weak long nMOS,
* so the switch that turns on conducts before the other opens and a leg is never open.

* INPUT INVERTERS
XI7 B7 B7N VDD VSS drivers_inv
XI6 B6 B6N VDD VSS drivers_inv
XI5 B5 B5N VDD VSS drivers_inv
XI4 B4 B4N VDD VSS drivers_inv
XI3 B3 B3N VDD VSS drivers_inv
XI2 B2 B2N VDD VSS drivers_inv
XI1 B1 B1N VDD VSS drivers_inv
XI0 B0 B0N VDD VSS drivers_inv
XIM MODE MODEN VDD VSS drivers_inv

* UPPER BITS
XD7O B7 G7O VSW VSS drivers_mbb
XD7V B7N G7V VSW VSS drivers_mbb
XD6O B6 G6O VSW VSS drivers_mbb
XD6V B6N G6V VSW VSS drivers_mbb
XD5O B5 G5O VSW VSS drivers_mbb
XD5V B5N G5V VSW VSS drivers_mbb
XD4O B4 G4O VSW VSS drivers_mbb
XD4V B4N G4V VSW VSS drivers_mbb

* LOWER BITS
* OUTA in 8-bit mode, OUTB in dual mode, VG when the bit is set
XN3A B3N MODEN S3A VDD VSS drivers_nand
XN3B B3N MODE S3B VDD VSS drivers_nand
XD3A S3A G3A VSW VSS drivers_mbb
XD3B S3B G3B VSW VSS drivers_mbb
XD3V B3N G3V VSW VSS drivers_mbb
XN2A B2N MODEN S2A VDD VSS drivers_nand
XN2B B2N MODE S2B VDD VSS drivers_nand
XD2A S2A G2A VSW VSS drivers_mbb
XD2B S2B G2B VSW VSS drivers_mbb
XD2V B2N G2V VSW VSS drivers_mbb
XN1A B1N MODEN S1A VDD VSS drivers_nand
XN1B B1N MODE S1B VDD VSS drivers_nand
XD1A S1A G1A VSW VSS drivers_mbb
XD1B S1B G1B VSW VSS drivers_mbb
XD1V B1N G1V VSW VSS drivers_mbb
XN0A B0N MODEN S0A VDD VSS drivers_nand
XN0B B0N MODE S0B VDD VSS drivers_nand
XD0A S0A G0A VSW VSS drivers_mbb
XD0B S0B G0B VSW VSS drivers_mbb
XD0V B0N G0V VSW VSS drivers_mbb

* SPLIT AND TERMINATION
XDSP MODE GSPLIT VSW VSS drivers_mbb
XDTE MODEN GTERM VSW VSS drivers_mbb

* RANGE OF CHANNEL B
* Buffer B rests in its low range in 8-bit mode.
XIRB RANGE_B RANGE_BN VDD VSS drivers_inv
XNRB RANGE_BN MODE RANGE_BE VDD VSS drivers_nand
.ends drivers

.subckt drivers_inv A Y VDD VSS
* minimum logic inverter, 2:1 for equal edges
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW Y VSS cparasitic c=1f
.ends drivers_inv

.subckt drivers_nand A B Y VDD VSS
* parallel pMOS, as the inverter's
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* series pair, twice the inverter's nMOS
XMNA Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCW Y VSS cparasitic c=1f
.ends drivers_nand

.subckt drivers_mbb A Y VSW VSS
* Last stage on the switch rail. Its input swings to VDD, above VSW, so the pMOS still turns off.
* strong pull-up: a 16 um switch gate (about 40 fF) rises in about 0.5 ns
XMP Y A VSW VSW sg13_lv_pmos w=1.5u l=0.13u
* weak pull-down: about 12 uA, so the gate falls in about 4 ns, after the other switch is on
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=1.5u
* route to the switch in the array
XCW Y VSS cparasitic c=5f
.ends drivers_mbb
