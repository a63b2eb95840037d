.subckt fbnet OUT BUS RANGE VDD VSS

* FEEDBACK
XRF OUT BUS VSS rppd w=1u l=104.04u b=0                     ; 26.8 kOhm
XCF OUT BUS cap_cmim w=44.9u l=44.9u                          ; 3.0 pF, R_f C_f 80 ns, the fastest full-scale step at slow and tt

* GROUND LEG
XRG BUS VSS VSS rppd w=1u l=25.81u b=0                      ; 6.70 kOhm, low range alone
XRP BUS SW VSS rppd w=1u l=35.27u b=0                       ; 9.13 kOhm, with the switch 9.16 kOhm, 3.87 kOhm with XRG
XMS SW RANGEN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4       ; on at RANGE low

* RANGE INVERTER
XMIP RANGEN RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN RANGEN RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
XCW1 BUS VSS cparasitic c=10f
XCW2 SW VSS cparasitic c=2f
.ends fbnet
