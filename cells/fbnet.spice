.subckt fbnet OUT BUS RANGE VDD VSS

* FEEDBACK
XRF OUT BUS VSS rppd w=1u l=104.04u b=0                     ; 26.8 kOhm, high range
XCF OUT BUS cap_cmim w=44.9u l=44.9u                          ; 3.0 pF, R_f C_f 80 ns, the fastest full-scale step at slow and tt

* LOW-RANGE FEEDBACK LEG
* The switch sits at the bus end, where the bus is at VG and the gate has its full overdrive.
XRFP OUT FP VSS rppd w=1u l=44.77u b=0                      ; 11.57 kOhm, 8.10 kOhm with XRF and the switch
XMSF FP RANGE BUS VSS sg13_lv_nmos w=20u l=0.13u ng=4       ; about 40 Ohm at slow
XCFP OUT FP cap_cmim w=51.8u l=51.8u                          ; 4.0 pF, low-range margin 63 deg at fast against 55 with none

* GROUND LEG
* four equal units: two in both ranges, two more in the low range
XRG1 BUS VSS VSS rppd w=1u l=29.86u b=0                     ; 7.74 kOhm
XRG2 BUS VSS VSS rppd w=1u l=29.86u b=0                     ; 3.87 kOhm with XRG1, high range
XRG3 BUS SW VSS rppd w=1u l=29.86u b=0                      ; same unit as XRG1, so the legs match
XRG4 BUS SW VSS rppd w=1u l=29.86u b=0                      ; 1.94 kOhm with all four, low range
XMS SW RANGE VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4        ; on in the low range

* WIRE LOADS
XCW1 BUS VSS cparasitic c=10f
XCW2 SW VSS cparasitic c=2f
XCW3 FP VSS cparasitic c=2f
.ends fbnet
