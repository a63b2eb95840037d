.subckt vgref VG IREFVG IBIAS VDD VSS
* The core brings out the sense input so that the loop testbench can break the loop there.
XCORE VG VG IREFVG IBIAS VDD VSS vgref_core
.ends vgref

.subckt vgref_core VG SENSE IREFVG IBIAS VDD VSS

* REFERENCE
XRREF IREFVG VSS VSS rppd w=1u l=93.15u b=0                 ; 24 kOhm, 0.12 V at 5 uA

* BIAS
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=1        ; 5 uA diode, gm/ID 16
XMB2 PB IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1           ; 2.4 uA into the pMOS reference
XMB3 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1              ; pMOS unit, 2.5 uA
XMB4 NS PB VDD VDD sg13_lv_pmos w=1.6u l=2u ng=1            ; 1 uA
XMB5 NS NS VSS VSS sg13_lv_nmos w=1.4u l=16u ng=1           ; strong inversion, same L as the sinks
XMB6 NC PB VDD VDD sg13_lv_pmos w=1.6u l=2u ng=1            ; 1 uA
XMB7 NC NC VSS VSS sg13_lv_nmos w=1u l=20u ng=1             ; narrow diode, NC near 0.54 V
XMB8 PC IBIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1         ; 1 uA
XMB9 PC PC VDD VDD sg13_lv_pmos w=1u l=6u ng=1              ; PC near VDD - 0.65 V

* ERROR AMPLIFIER
XMT TAIL PB VDD VDD sg13_lv_pmos w=6.4u l=2u ng=1           ; 4 uA
XM1 F1 SENSE TAIL TAIL sg13_lv_pmos w=8u l=4u ng=1          ; gm/ID 12 at 1.9 uA, low gm keeps the loop slower than the VG pole
XM2 F2 IREFVG TAIL TAIL sg13_lv_pmos w=8u l=4u ng=1         ; matched to XM1
XMN1 F1 NS VSS VSS sg13_lv_nmos w=4.2u l=16u ng=1           ; 3 uA, strong inversion
XMN2 F2 NS VSS VSS sg13_lv_nmos w=4.2u l=16u ng=1
XMC1 Y NC F1 VSS sg13_lv_nmos w=4u l=1u ng=1                ; 1 uA
XMC2 X NC F2 VSS sg13_lv_nmos w=4u l=1u ng=1
XMPC3 Y PC P3 VDD sg13_lv_pmos w=4u l=1u ng=1
XMPC4 X PC P4 VDD sg13_lv_pmos w=4u l=1u ng=1
XMP3 P3 Y VDD VDD sg13_lv_pmos w=2u l=4u ng=1               ; 1 uA, long for output resistance
XMP4 P4 Y VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* LEVEL SHIFT
XMF VDD X GS VSS sg13_lv_nmos w=1u l=3u ng=1                ; follower shifts X down to the sink gate
XMFB GS IBIAS VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1         ; 1.4 uA

* SINK
XMS VG GS VSS VSS sg13_lv_nmos w=50u l=0.5u ng=5            ; gm/ID 26 at 15 uA, weak inversion with a 0.12 V drain
XMST VG PB VDD VDD sg13_lv_pmos w=25.6u l=2u ng=4           ; 15 uA standing current sets the sink gm at low dump current

* COMPENSATION AND HOLD
XCC X VG cap_cmim w=40.8u l=40.8u                           ; 2.5 pF Miller, PM 55 deg at 2 uA dump
XCVG VG VSS cap_cmim w=36.5u l=36.5u                        ; 2 pF, more C only slows the loop

* WIRE LOADS
XCW1 X VSS cparasitic c=5f
XCW2 GS VSS cparasitic c=5f
XCW3 VG VSS cparasitic c=20f
XCW4 SENSE VSS cparasitic c=5f
.ends vgref_core
