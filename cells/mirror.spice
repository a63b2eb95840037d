.subckt mirror IREF ILA ILB IVG IBA IBB IBV VG MODE RANGE_A RANGE_B T3 T2 T1 T0 VDD VSS

* Device densities: pMOS 0.31 uA/um and nMOS 0.63 uA/um at L = 4 um, moderate inversion,
* so every copy keeps 0.15 V or more of drain headroom at 1.08 V.

* REFERENCE
* The bench draws 10 uA out of IREF. The gate of the reference sits at its cascode's drain
* (wide-swing connection), so IREF stays about 0.45 V below VDD.
XMR IRX IREF VDD VDD sg13_lv_pmos w=32u l=2u ng=4
XMRC IREF PC IRX VDD sg13_lv_pmos w=32u l=0.5u ng=4

* CASCODE BIAS
* 2.5 uA into a pMOS 30 times denser than the reference puts its drain 0.15 V under VDD
XMCB PC PC VDD VDD sg13_lv_pmos w=1u l=2u
XMCBN PC NB VSS VSS sg13_lv_nmos w=4u l=4u
* 2.5 uA into a long nMOS diode gives the nMOS cascode gate, about VGS + 0.2 V
XMNCP NCX IREF VDD VDD sg13_lv_pmos w=8u l=2u
XMNCPC NC PC NCX VDD sg13_lv_pmos w=8u l=0.5u
XMNCD NC NC VSS VSS sg13_lv_nmos w=1u l=16u

* NMOS REFERENCE
* 10 uA copy into a cascoded nMOS diode; the trim sources see the same drain voltage
XMN1P NRX IREF VDD VDD sg13_lv_pmos w=32u l=2u ng=4
XMN1PC NB PC NRX VDD sg13_lv_pmos w=32u l=0.5u ng=4
XMN1 NX1 NB VSS VSS sg13_lv_nmos w=16u l=4u ng=2
XMN1C NB NC NX1 VSS sg13_lv_nmos w=16u l=0.5u ng=2

* RANGE TRIM
* I_T = 10 uA (56 + T)/64 through one cascode into the trimmed diode
XMTF TD NB VSS VSS sg13_lv_nmos w=14u l=4u ng=2
XMT0 TS0 NB VSS VSS sg13_lv_nmos w=0.25u l=4u
XMT1 TS1 NB VSS VSS sg13_lv_nmos w=0.5u l=4u
XMT2 TS2 NB VSS VSS sg13_lv_nmos w=1u l=4u
XMT3 TS3 NB VSS VSS sg13_lv_nmos w=2u l=4u
* trim switches: a few mV at 1.25 uA
XST0 TD T0 TS0 VSS sg13_lv_nmos w=1u l=0.13u
XST1 TD T1 TS1 VSS sg13_lv_nmos w=1u l=0.13u
XST2 TD T2 TS2 VSS sg13_lv_nmos w=1u l=0.13u
XST3 TD T3 TS3 VSS sg13_lv_nmos w=1u l=0.13u
XMTC PT NC TD VSS sg13_lv_nmos w=16u l=0.5u ng=2

* TRIMMED PMOS DIODE
* wide-swing connection, as the reference
XMTP TRX PT VDD VDD sg13_lv_pmos w=32u l=2u ng=4
XMTPC PT PC TRX VDD sg13_lv_pmos w=32u l=0.5u ng=4

* CONTROL
XIA RANGE_A RAN VDD VSS mirror_inv
XIB RANGE_B RBN VDD VSS mirror_inv
XIM MODE MODEN VDD VSS mirror_inv
XNA4 MODE RAN A4N VDD VSS mirror_nand
XIA4 A4N A4 VDD VSS mirror_inv
XNB2 MODE RBN B2N VDD VSS mirror_nand
XIB2 B2N B2 VDD VSS mirror_inv

* LADDER A SOURCE
* units of 0.469 uA (1.5 um): 16 always, 48 in the high range, 1 and 3 more in dual mode (17/16)
XMA1 A1X PT VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XMA1C ILA PC A1X VDD sg13_lv_pmos w=24u l=0.5u ng=4
XMA2 A2X PT VDD VDD sg13_lv_pmos w=72u l=2u ng=12
XMA2C A2D PC A2X VDD sg13_lv_pmos w=72u l=0.5u ng=12
XSA2 A2D RAN ILA VSS sg13_lv_nmos w=2u l=0.13u
XMA3 A3X PT VDD VDD sg13_lv_pmos w=1.5u l=2u
XMA3C A3D PC A3X VDD sg13_lv_pmos w=1.5u l=0.5u
XSA3 A3D MODE ILA VSS sg13_lv_nmos w=1u l=0.13u
XMA4 A4X PT VDD VDD sg13_lv_pmos w=4.5u l=2u
XMA4C A4D PC A4X VDD sg13_lv_pmos w=4.5u l=0.5u
XSA4 A4D A4 ILA VSS sg13_lv_nmos w=1u l=0.13u

* LADDER B SOURCE
* 17 units always, 51 more in the high range of dual mode; into N4 in dual mode, else into VG
XMB1 B1X PT VDD VDD sg13_lv_pmos w=25.5u l=2u ng=4
XMB1C BSUM PC B1X VDD sg13_lv_pmos w=25.5u l=0.5u ng=4
XMB2 B2X PT VDD VDD sg13_lv_pmos w=76.5u l=2u ng=12
XMB2C B2D PC B2X VDD sg13_lv_pmos w=76.5u l=0.5u ng=12
XSB2 B2D B2 BSUM VSS sg13_lv_nmos w=2u l=0.13u
XSBL BSUM MODE ILB VSS sg13_lv_nmos w=2u l=0.13u
XSBG BSUM MODEN VG VSS sg13_lv_nmos w=2u l=0.13u

* VG REFERENCE CURRENT
* 5 uA, trimmed with the ladders so that VG tracks them
XMV VX PT VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMVC IVG PC VX VDD sg13_lv_pmos w=16u l=0.5u ng=2

* BIAS CURRENTS
* 5 uA each, untrimmed
XMBA BAX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMBAC IBA PC BAX VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMBB BBX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMBBC IBB PC BBX VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMBV BVX IREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMBVC IBV PC BVX VDD sg13_lv_pmos w=16u l=0.5u ng=2

* WIRE LOADS
XWPT PT VSS cparasitic c=30f
XWPC PC VSS cparasitic c=30f
XWRF IREF VSS cparasitic c=20f
.ends mirror

.subckt mirror_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends mirror_inv

.subckt mirror_nand A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends mirror_nand
