.subckt swrail VGL VSW VDD VSS

* FLIPPED VOLTAGE FOLLOWER
* VSW sits one pMOS VGS above VGL, and the pass device replaces the
* charge that the drivers take at every update within tens of ns. A slow rail moves the switch
* gates after a code change, and their displacement current reaches the bus. Where VGL plus that
* VGS exceeds VDD (slow, cold, 1.08 V), the clamp lets go and the pass device ties VSW to VDD.
XCLP VX VGL VSW VSW sg13_lv_pmos w=4u l=0.5u                 ; about 0.35 V at 2 uA
XRVX VX VSS VSS rhigh w=0.5u l=135u                          ; 400 kOhm, about 2 uA at VX 0.85 V
XPAS VSW VXG VDD VDD sg13_lv_pmos w=8u l=0.5u                ; pass device, hundreds of uA when VX falls
RWVX VX VXG 10.3                                             ; wire estimate, Metal2, 20 um by 0.2 um; the loop bench injects across it
XCSW VSW VSS cap_cmim w=58u l=58u                            ; 5 pF, output pole well under the VX pole

* WIRE LOADS
XWX VX VSS cparasitic c=5f
.ends swrail
