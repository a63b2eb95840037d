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
XMB5 NS NS VSS VSS sg13_lv_nmos w=15u l=36u ng=1           ; same L and density as the sinks
XMB6 NC PB VDD VDD sg13_lv_pmos w=1.6u l=2u ng=1            ; 1 uA
XMB7 ND ND VSS VSS sg13_lv_nmos w=1u l=1u ng=1              ; same L as the cascodes
* The cascode gate sits 0.18 V (1 uA through XRNC) above a diode that tracks the cascodes, so F1
* and F2 stay near 0.23 V at every corner. A plain long diode let F reach 0.34 V at fast.
XRNC NC ND VSS rppd w=1u l=700u b=0                          ; 181 kOhm, sinks saturated at ff and 1.08 V
XMB8 PC IBIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1         ; 1 uA
XMB9 PC PC VDD VDD sg13_lv_pmos w=1u l=6u ng=1              ; PC near VDD - 0.65 V

* ERROR AMPLIFIER
XMT TAIL PB VDD VDD sg13_lv_pmos w=6.4u l=2u ng=1           ; 4 uA
XM1 F1 SENSE TAIL TAIL sg13_lv_pmos w=32u l=4u ng=4         ; 128 um2 for offset, gm/ID 16 to 22 at 2 uA, L held at 4 um for its own pole
XM2 F2 IREFVG TAIL TAIL sg13_lv_pmos w=32u l=4u ng=4        ; matched to XM1
XMN1 F1 NS VSS VSS sg13_lv_nmos w=48u l=36u ng=4            ; 1728 um2, the largest offset share, 3.4 uA at gm/ID 12 to 17
XMN2 F2 NS VSS VSS sg13_lv_nmos w=48u l=36u ng=4            ; matched to XMN1
XMC1 Y NC F1 VSS sg13_lv_nmos w=4u l=1u ng=1                ; 1 uA
XMC2 X NC F2 VSS sg13_lv_nmos w=4u l=1u ng=1
XMPC3 Y PC P3 VDD sg13_lv_pmos w=4u l=1u ng=1
XMPC4 X PC P4 VDD sg13_lv_pmos w=4u l=1u ng=1
XMP3 P3 Y VDD VDD sg13_lv_pmos w=4u l=4u ng=1               ; 1.4 uA, 16 um2 for offset with the mirror pole near 14 MHz
XMP4 P4 Y VDD VDD sg13_lv_pmos w=4u l=4u ng=1               ; matched to XMP3

* LEVEL SHIFT
XMF VDD X GS VSS sg13_lv_nmos w=2u l=4u ng=1                ; larger shift lifts X to 0.45 V at ff so XMC2 stays saturated, 0.75 V at slow
XMFB GS IBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1         ; 1.4 uA

* SINK
XMS VG GS VSS VSS sg13_lv_nmos w=50u l=0.5u ng=5            ; weak inversion with a 0.12 V drain, gm/ID about 26
XMST VG PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4             ; 9.6 uA standing current sets the sink gm at low dump current, held down for the supply row

* COMPENSATION AND HOLD
XRZ X XZ VSS rppd w=1u l=15.4u b=0                          ; 4 kOhm, 4 deg more margin; a larger zero resistor lets VG dip longer on a dump step
XCC XZ VG cap_cmim w=42.8u l=42.8u                          ; 2.75 pF Miller, crossover 1.3 to 1.8 MHz with the wider pair
XCVG VG VSS cap_cmim w=36.5u l=36.5u                        ; 2 pF, more C only slows the loop
XCREF IREFVG VSS cap_cmim w=81.6u l=81.6u                  ; 10 pF, holds the pair's reference gate against the tail at the crossover

* WIRE LOADS
XCW1 X VSS cparasitic c=5f
XCW2 GS VSS cparasitic c=5f
XCW3 VG VSS cparasitic c=20f
XCW4 SENSE VSS cparasitic c=5f
.ends vgref_core
