.subckt comparator VIN VTGT CLK DEC VDD VSS

* CLOCK BUFFER
* clkn is low during the strobe, so it drives the tail pMOS and the reset nMOS directly
* small load on the controller's clock line
XC1N ck1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC1P ck1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XC2N ck2 ck1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2P ck2 ck1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* drives about 20 fF of tail and reset gates
XC3N clkn ck2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC3P clkn ck2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* STRONGARM, PMOS INPUT
* weak tail, about 4 uA, so the pair integrates near gm/ID 20 and its gain divides the latch offset
XMT tail clkn VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
* 32 um2 a device, VT sigma 0.39 mV (2.2 mV um), pair 0.55 mV
XMI1 x1 VIN tail tail sg13_lv_pmos w=16u l=2u ng=2          ; two 8 um fingers, as PSP holds only to 10 um a finger
* matched to XMI1, separate instance for its own draw
XMI2 x2 VTGT tail tail sg13_lv_pmos w=16u l=2u ng=2         ; two 8 um fingers, as XMI1
* latch pMOS, 4 um2, VT sigma 1.1 mV a device before the preamp gain
XML1 outn outp x1 VDD sg13_lv_pmos w=4u l=1u ng=1
XML2 outp outn x2 VDD sg13_lv_pmos w=4u l=1u ng=1
* latch nMOS, 6 um2, VT sigma 1.6 mV a device (3.9 mV um) before the preamp gain
XMN1 outn outp VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMN2 outp outn VSS VSS sg13_lv_nmos w=3u l=2u ng=1

* RESET TO VSS WHILE CLK IS LOW
XMR1 x1 clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2 x2 clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3 outn clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR4 outp clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT BUFFERS
* Matched inverters load outp and outn alike whatever the stored decision, so the latch can not feed its last state back.
XB1N setn outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XB1P setn outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XB2N resetn outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XB2P resetn outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* NAND SR LATCH
* outp rises when VIN > VTGT, so setn falls and sets q. Both high in reset hold it.
XS1A q setn n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1B n1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1C q setn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS1D q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS2A qb resetn n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2B n2 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2C qb resetn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS2D qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT INVERTER
* a few fF of logic input in under 1 ns
XON DEC qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOP DEC qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* KICKBACK CAPACITOR
* four plates of 2.5 pF keep each side under 50 um
XCT1 VTGT VSS cap_cmim w=40.8u l=40.8u
XCT2 VTGT VSS cap_cmim w=40.8u l=40.8u
XCT3 VTGT VSS cap_cmim w=40.8u l=40.8u
XCT4 VTGT VSS cap_cmim w=40.8u l=40.8u

* ESTIMATED WIRE LOADS
XW1 x1 VSS cparasitic c=2f
XW2 x2 VSS cparasitic c=2f
XW3 outn VSS cparasitic c=2f
XW4 outp VSS cparasitic c=2f
XW5 tail VSS cparasitic c=2f
XW6 clkn VSS cparasitic c=3f
XW7 q VSS cparasitic c=1f
XW8 qb VSS cparasitic c=1f
XW9 DEC VSS cparasitic c=1f
.ends comparator
