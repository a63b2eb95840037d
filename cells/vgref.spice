.subckt vgref VG SENSE IREFVG IBIAS VDD VSS
* The loop testbench instantiates the core alone.
XCORE VG SENSE IREFVG IBIAS VDD VSS vgref_core
.ends vgref

.subckt vgref_core VG SENSE IREFVG IBIAS VDD VSS

* REFERENCE
XRREF IREFVG VSS VSS rppd w=1u l=93.15u b=0                 ; 24 kOhm, 0.12 V at 5 uA

* BIAS
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1        ; 5 uA diode, gm/ID 16
XMB2 PB IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1           ; 2.4 uA into the pMOS reference
XMB3 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1              ; pMOS unit, 2.5 uA
XMB4 NS PB VDD VDD sg13_lv_pmos w=1.6u l=2u ng=1            ; 1 uA
XMB5 NS NS VSS VSS sg13_lv_nmos w=5.4u l=8u ng=1            ; same L and density as the sinks
XMB6 NC PB VDD VDD sg13_lv_pmos w=1.6u l=2u ng=1            ; 1 uA
XMB7 ND ND VSS VSS sg13_lv_nmos w=1u l=1u ng=1              ; same L as the cascodes
* The cascode gate sits 0.15 V (1 uA through XRNC) above a diode that tracks the cascodes, so F1
* and F2 stay near 0.2 V at every corner. A plain long diode let F reach 0.34 V at fast.
XRNC NC ND VSS rppd w=1u l=580u b=0                          ; 150 kOhm
XMB8 PC IBIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1         ; 1 uA
XMB9 PC PC VDD VDD sg13_lv_pmos w=1u l=6u ng=1              ; PC near VDD - 0.65 V

* ERROR AMPLIFIER
XMT TAIL PB VDD VDD sg13_lv_pmos w=6.4u l=2u ng=1           ; 4 uA
XM1 F1 SENSE TAIL TAIL sg13_lv_pmos w=8u l=4u ng=1          ; gm/ID 12 at 1.9 uA, low gm keeps the loop slower than the VG pole
XM2 F2 IREFVG TAIL TAIL sg13_lv_pmos w=8u l=4u ng=1         ; matched to XM1
XMN1 F1 NS VSS VSS sg13_lv_nmos w=16u l=8u ng=2             ; 3 uA, wide enough to stay saturated with F at 0.19 V
XMN2 F2 NS VSS VSS sg13_lv_nmos w=16u l=8u ng=2
XMC1 Y NC F1 VSS sg13_lv_nmos w=4u l=1u ng=1                ; 1 uA
XMC2 X NC F2 VSS sg13_lv_nmos w=4u l=1u ng=1
XMPC3 Y PC P3 VDD sg13_lv_pmos w=4u l=1u ng=1
XMPC4 X PC P4 VDD sg13_lv_pmos w=4u l=1u ng=1
XMP3 P3 Y VDD VDD sg13_lv_pmos w=2u l=4u ng=1               ; 1 uA, long for output resistance
XMP4 P4 Y VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* LEVEL SHIFT
XMF VDD X GS VSS sg13_lv_nmos w=4u l=2u ng=1                ; follower shift keeps X under 0.75 V at slow
XMFB GS IBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1         ; 1.4 uA

* SINK
XMS VG GS VSS VSS sg13_lv_nmos w=50u l=0.5u ng=5            ; weak inversion with a 0.12 V drain, gm/ID about 26
XMST VG PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4             ; 9.6 uA standing current sets the sink gm at low dump current, held down for the supply row

* COMPENSATION AND HOLD
XCC X VG cap_cmim w=36.5u l=36.5u                           ; 2 pF Miller, faster VG recovery after a dump step
XCVG VG VSS cap_cmim w=36.5u l=36.5u                        ; 2 pF, more C only slows the loop

* WIRE LOADS
XCW1 X VSS cparasitic c=5f
XCW2 GS VSS cparasitic c=5f
XCW3 VG VSS cparasitic c=20f
XCW4 SENSE VSS cparasitic c=5f
.ends vgref_core
