.subckt mirror IREF ILA ILB IVG IBA IBB IBV VGL VG MODE T4 T3 T2 T1 T0 VDD VSS

* Densities: pMOS 0.31 uA/um at L = 2 um, nMOS 0.63 uA/um at L = 4 um, both in moderate
* inversion. The pMOS sources keep 0.19 V of drain-source voltage at slow (0.22 V at tt).

* REFERENCE
* The bench draws 10 uA out of IREF. The gate of the reference sits at its cascode's drain
* (wide-swing connection), so IREF stays about 0.45 V below VDD.
XMR IRX IREF VDD VDD sg13_lv_pmos w=32u l=2u ng=4          ; 10 uA, 8 um fingers (the model holds to 10 um)
XMRC IREF PC IRX VDD sg13_lv_pmos w=32u l=0.5u ng=4         ; short cascode, small VSG

* CASCODE BIAS
* 2.5 uA into a pMOS eight times denser than the reference sets the cascode gate PC
XMCB PC PC VDD VDD sg13_lv_pmos w=1u l=2u                  ; narrow diode, one more overdrive than the reference
XMCBN PC NB VSS VSS sg13_lv_nmos w=4u l=4u                 ; half the nMOS reference, 2.5 uA at its density
* 2.5 uA into a stack of two diodes gives the trim cascode's gate NC: a replica of the nMOS
* reference at its density under a replica of the trim cascode at its density. The cascode's
* source, the trim's drain TD, then sits where the replica's top sits, at the reference's own
* drain voltage NB, at every corner and temperature.
XMNCP NCX IREF VDD VDD sg13_lv_pmos w=8u l=2u              ; a quarter of the reference, 2.5 uA
XMNCPC NC PC NCX VDD sg13_lv_pmos w=8u l=0.5u              ; cascode at the copy's width
XMNCD NC NC NCM VSS sg13_lv_nmos w=4u l=0.5u               ; trim cascode's replica, 0.63 uA/um as XMTC at mid trim
XMNCR NCM NCM VSS VSS sg13_lv_nmos w=4u l=4u ng=2           ; two unit fingers of the reference, 1.25 uA each as in XMN1

* START-UP
* With the supply ramping, PC follows VDD and NB and NCM stay near VSS, and the loop leaves
* that state on leakage alone. XMSD senses NB: while the reference diode carries no current,
* the weak XMSP holds SU high and XMSU pulls PC down into NCM, which turns the cascodes on.
* Once NB is up, XMSD sinks far more than XMSP gives, SU sits a few mV above VSS, and XMSU's
* gate is 0.26 to 0.38 V below its source, so it carries a few pA at most.
XMSP SU VSS VDD VDD sg13_lv_pmos w=0.15u l=20u              ; weak pull-up, 0.2 to 0.35 uA, a small fraction of XMSD's current
XMSD SU NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4              ; the reference's size, 5 uA when NB is up
XMSU PC SU NCM VSS sg13_lv_nmos w=1u l=1u                   ; short enough to start within the ramp

* NMOS REFERENCE
* 5 uA copy into a plain nMOS diode of four unit fingers, so each finger carries what the
* trim's fingers carry (1.25 uA) and I_T is 10 uA (48 + T)/64 as drawn; half the reference
* current keeps the supply row. The diode's drain is its gate, and XMTC holds the trim's drain
* near it, so that the trim's ratio does not move with temperature.
XMN1P NRX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2         ; half copy, the reference's 8 um fingers
XMN1PC NB PC NRX VDD sg13_lv_pmos w=16u l=0.5u ng=2        ; cascode at the copy's width
XMN1 NB NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4             ; unit fingers of the trim, L = 4 um against drain-voltage pull

* RANGE TRIM
* I_T = 10 uA (48 + T)/64 through one cascode into the trimmed diode. Every share is built
* from one unit finger, 2 um by 4 um, in parallel or in series, because a narrow device
* delivers well under its drawn share (a 0.25 um device gave 0.46 of its step at slow).
* A stack of units delivers 3 to 6 % less than its count says, so the stacks are widened,
* which leaves every step within 0.17 of a step at the three corners.
XMTF TD NB VSS VSS sg13_lv_nmos w=12u l=4u ng=6            ; 48/64, six unit fingers
XMT4 TS4 NB VSS VSS sg13_lv_nmos w=4u l=4u ng=2            ; 16/64, two unit fingers
XMT3 TS3 NB VSS VSS sg13_lv_nmos w=2u l=4u                 ; 8/64, one unit
XMT2A TS2 NB T2M VSS sg13_lv_nmos w=2.06u l=4u               ; 4/64, two units in series, 3 % wider
XMT2B T2M NB VSS VSS sg13_lv_nmos w=2.06u l=4u
XMT1A TS1 NB T1M1 VSS sg13_lv_nmos w=2.105u l=4u              ; 2/64, four units in series, 5 % wider
XMT1B T1M1 NB T1M2 VSS sg13_lv_nmos w=2.105u l=4u
XMT1C T1M2 NB T1M3 VSS sg13_lv_nmos w=2.105u l=4u
XMT1D T1M3 NB VSS VSS sg13_lv_nmos w=2.105u l=4u
XMT0A TS0 NB T0M1 VSS sg13_lv_nmos w=2.135u l=4u              ; 1/64, eight units in series, 7 % wider
XMT0B T0M1 NB T0M2 VSS sg13_lv_nmos w=2.135u l=4u
XMT0C T0M2 NB T0M3 VSS sg13_lv_nmos w=2.135u l=4u
XMT0D T0M3 NB T0M4 VSS sg13_lv_nmos w=2.135u l=4u
XMT0E T0M4 NB T0M5 VSS sg13_lv_nmos w=2.135u l=4u
XMT0F T0M5 NB T0M6 VSS sg13_lv_nmos w=2.135u l=4u
XMT0G T0M6 NB T0M7 VSS sg13_lv_nmos w=2.135u l=4u
XMT0H T0M7 NB VSS VSS sg13_lv_nmos w=2.135u l=4u
* trim switches: a few mV at 2.5 uA
XST0 TD T0 TS0 VSS sg13_lv_nmos w=1u l=0.13u               ; minimum length, drop under the cascode's margin
XST1 TD T1 TS1 VSS sg13_lv_nmos w=1u l=0.13u
XST2 TD T2 TS2 VSS sg13_lv_nmos w=1u l=0.13u
XST3 TD T3 TS3 VSS sg13_lv_nmos w=1u l=0.13u
XST4 TD T4 TS4 VSS sg13_lv_nmos w=2u l=0.13u               ; twice the others for twice the current
XMTC PT NC TD VSS sg13_lv_nmos w=16u l=0.5u ng=2           ; holds TD at the reference's drain voltage

* TRIMMED PMOS DIODE
* wide-swing connection, as the reference
XMTP TRX PT VDD VDD sg13_lv_pmos w=32u l=2u ng=4           ; same size as the reference, so outputs scale by width
XMTPC PT PC TRX VDD sg13_lv_pmos w=32u l=0.5u ng=4         ; matches the reference cascode

* CONTROL
XIM MODE MODEN VDD VSS mirror_inv

* LADDER A SOURCE
* units of 0.469 uA (1.5 um): 64 in both ranges, 4 more in dual mode (17/16)
XMA1 A1X PT VDD VDD sg13_lv_pmos w=24u l=2u ng=4           ; 16 units, 7.5 uA
XMA1C ILA PC A1X VDD sg13_lv_pmos w=24u l=0.5u ng=4        ; every cascode at its source's width, one density
XMA2 A2X PT VDD VDD sg13_lv_pmos w=72u l=2u ng=12          ; 48 units, 22.5 uA
XMA2C ILA PC A2X VDD sg13_lv_pmos w=72u l=0.5u ng=12
XMA3 A3X PT VDD VDD sg13_lv_pmos w=6u l=2u                 ; 4 units
XMA3C A3D PC A3X VDD sg13_lv_pmos w=6u l=0.5u
XSA3 A3D MODE ILA VSS sg13_lv_nmos w=1u l=0.13u            ; nMOS: N0 sits near 0.3 V, where a pMOS switch is weak

* LADDER B SOURCE
* 17 units always, 51 more in dual mode; into N4 in dual mode, else into VG
XMB1 B1X PT VDD VDD sg13_lv_pmos w=25.5u l=2u ng=4         ; 17 units
XMB1C BSUM PC B1X VDD sg13_lv_pmos w=25.5u l=0.5u ng=4
XMB2 B2X PT VDD VDD sg13_lv_pmos w=76.5u l=2u ng=12        ; 51 units
XMB2C B2D PC B2X VDD sg13_lv_pmos w=76.5u l=0.5u ng=12
XSB2 B2D MODE BSUM VSS sg13_lv_nmos w=2u l=0.13u           ; 24 uA, a few mV across
XSBL BSUM MODE ILB VSS sg13_lv_nmos w=2u l=0.13u           ; steering pair, equal so the cascode sees one load
XSBG BSUM MODEN VG VSS sg13_lv_nmos w=2u l=0.13u

* VG REFERENCE CURRENT
* 5 uA, trimmed with the ladders so that VG tracks them. Two devices of the ladder sources'
* length in series give four times the area at the same ratio, because a single 4 um device
* moved the ratio to the ladder current by 1.2 % between corners against 0.3 % for the stack.
XMV VX PT VM VDD sg13_lv_pmos w=32u l=2u ng=4              ; upper half of the stack
XMVS VM PT VDD VDD sg13_lv_pmos w=32u l=2u ng=4            ; 128 um2 in all, a quarter of the single device's mismatch variance
XMVC IVG PC VX VDD sg13_lv_pmos w=16u l=0.5u ng=2          ; cascode at the source's width

* BIAS CURRENTS
* 5 uA each, untrimmed
XMBA BAX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2         ; half the reference
XMBAC IBA PC BAX VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMBB BBX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2         ; as XMBA
XMBBC IBB PC BBX VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMBV BVX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2         ; as XMBA
XMBVC IBV PC BVX VDD sg13_lv_pmos w=16u l=0.5u ng=2

* LADDER GATE BIAS
* A plain source on the reference's gate, with no cascode, because VGL sits 0.85 V up at
* slow under a 1.08 V supply
XMGL VGL IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2          ; 5 uA into the VGL replica

* WIRE LOADS
XWPT PT VSS cparasitic c=30f
XWPC PC VSS cparasitic c=30f
XWRF IREF VSS cparasitic c=20f
XWTD TD VSS cparasitic c=5f                                 ; trim sources' drains to the cascode
XWNB NB VSS cparasitic c=5f                                 ; reference gate to the trim array and the start-up sensor
XWNC NC VSS cparasitic c=2f                                 ; local wire between the replica stack and the trim cascode
XWNCM NCM VSS cparasitic c=2f                               ; local wire inside the replica stack
XWSU SU VSS cparasitic c=2f                                 ; local wire of the start-up sensor
.ends mirror

.subckt mirror_inv A Y VDD VSS
* minimum logic inverter for static control lines
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends mirror_inv
