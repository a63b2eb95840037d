.subckt buffer INP INN OUT IBIAS RANGE VDD VSS

* BIAS
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1        ; 5 uA diode, gm/ID 16, IBIAS 0.23 to 0.36 V
XMB2 PB IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1           ; 2.4 uA into the pMOS reference
XMB3 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1              ; pMOS unit, 2.4 uA, gm/ID 11
XMB4 NS PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1              ; 2.4 uA for the sink reference
XMB5 NS NS VSS VSS sg13_lv_nmos w=10u l=30u ng=1            ; same L and density as the sinks
XMB8 PC IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1           ; 2.4 uA for the pMOS cascode gate
XMB9 PC PC VDD VDD sg13_lv_pmos w=1u l=3u ng=1              ; PC 0.34 to 0.62 V keeps the mirror 50 to 80 mV out of triode

* INPUT PAIR
XMT TAIL PB VDD VDD sg13_lv_pmos w=32u l=2u ng=4            ; 18.5 uA tail, 8 units
XM1 F1 INN TAIL TAIL sg13_lv_pmos w=160u l=4u ng=16          ; 640 um2, 9 uA, gm/ID 19, about 4 pF on the bus
XM2 F2 INP TAIL TAIL sg13_lv_pmos w=160u l=4u ng=16          ; matched to XM1

* FOLDING SINKS
XMN1 F1 NS VSS VSS sg13_lv_nmos w=60u l=30u ng=6            ; 1800 um2 for offset, 14 uA, gm/ID 9
XMN2 F2 NS VSS VSS sg13_lv_nmos w=60u l=30u ng=6            ; matched to XMN1

* CASCODES
XMC1 Y G1 F1 VSS sg13_lv_nmos w=10u l=1u ng=1               ; 5.1 uA, short for a small gate load
XMC2 X G2 F2 VSS sg13_lv_nmos w=10u l=1u ng=1
XMPC3 Y PC P3 VDD sg13_lv_pmos w=40u l=1u ng=4              ; wide for a low Vdsat, X sits only 0.37 V under VDD at fast
XMPC4 X PC P4 VDD sg13_lv_pmos w=40u l=1u ng=4
XMP3 P3 Y VDD VDD sg13_lv_pmos w=16u l=8u ng=2              ; 128 um2 for offset, gm/ID 7.5
XMP4 P4 Y VDD VDD sg13_lv_pmos w=16u l=8u ng=2              ; matched to XMP3

* CASCODE BOOST
* Boost amplifiers hold F1 and F2 at one Vgs. Keep them small: a larger gate on F
* puts a second pole in the boost loop and leaves a slow settling tail.
XMR1 G1 F1 VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1            ; 1.5 uA, sets F near 0.3 V
XMR2 G2 F2 VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XMRL1 G1 PB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1           ; 1.5 uA load
XMRL2 G2 PB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1

* OUTPUT STAGE
XM6 OUT X VDD VDD sg13_lv_pmos w=96u l=0.5u ng=16           ; short and wide for the top codes at 1.08 V and 85 C, where it nears triode; l=1u settled 3 to 5 times slower
XM5 OUT SH VSS VSS sg13_lv_nmos w=30u l=2u ng=6             ; about 31 uA sink in the high range, sets the falling slew and the supply row

* SINK SWITCH
* In the low range the feedback network pulls at least 32 uA out of OUT at every code, so the
* sink is turned off there to hold the supply current.
XSP IBIAS RANGEN SH VSS sg13_lv_nmos w=1u l=0.13u           ; passes the sink bias in the high range
XSN SH RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u              ; grounds the sink gate in the low range
XIP RANGEN RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u           ; minimum inverter for a static pin
XIN RANGEN RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; as XIP

* COMPENSATION
XRZ X CZ VSS rppd w=1u l=79.6u b=0                          ; 21 kOhm, zero near the lower output pole
XCC CZ OUT cap_cmim w=30.5u l=30.5u                         ; 1.39 pF, the top codes settle faster near triode; the staircase at fast still holds

* WIRE LOADS
XCW1 F1 VSS cparasitic c=10f
XCW2 F2 VSS cparasitic c=10f
XCW3 X VSS cparasitic c=5f
XCW4 Y VSS cparasitic c=5f
XCW5 OUT VSS cparasitic c=10f
XCW6 INN VSS cparasitic c=10f
XCW7 SH VSS cparasitic c=2f
.ends buffer
