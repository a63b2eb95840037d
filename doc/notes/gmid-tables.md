# gm/ID tables

The tables come from DC sweeps of the kit's sg13_lv_nmos and sg13_lv_pmos at W = 1 um, run by `mistrim/gmid.py` directly in ngspice with the kit's corner libraries. Each corner is one deck, written and run under `build/gmid/run/CORNER/` with its own `.spiceinit` that loads the PSP OSDI files. The whole build takes about 4 s of CPU.

    python3 -m mistrim.gmid build      # build/gmid/gmid_{tt,ss,ff}.csv
    python3 -m mistrim.gmid triode     # prints the ladder unit table, writes build/gmid/triode.csv
    python3 -m mistrim.gmid query --device pmos --l 2 --vds 0.3 --gmid 10 --id 7.5e-6

## Sweep

| corner | library | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.2 V | 27 C |
| ss | mos_ss | 1.08 V | -20 C |
| ff | mos_ff | 1.32 V | 85 C |

- VGS from 0 to VDD in 10 mV steps, at VDS = 0.1, 0.3, 0.6 and 1.0 V
- L = 0.13, 0.25, 0.5, 1, 2 and 4 um
- VSB = 0 and 0.12 V (the ladder's VG)

The pMOS is swept with negative gate and drain voltages and its source at ground, and every table value is a magnitude. gm, gds and ID are the model's own operating-point values, and fT is the model's unity-gain frequency (gm over 2 pi times the gate capacitance including overlaps).

| column | meaning |
|---|---|
| corner, device | tt, ss, ff and nmos, pmos |
| l_um, vds, vsb, vgs | bias, in um and V |
| id_a, id_w_a_um | drain current, and per um of width |
| gm_s, gds_s | small-signal conductances |
| gm_id, gm_gds, ft_hz | sizing figures |

The query helper interpolates the strong-inversion side of gm/ID against VGS and returns the width that carries the given current, with VGS, gm/gds and fT at that point.

## Values at L = 1 um, VDS = 0.6 V

From `build/gmid/gmid_tt.csv` (schematic models, run of `python3 -m mistrim.gmid build`).

| device | corner | gm/ID | ID/W | VGS | gm/gds | fT |
|---|---|---|---|---|---|---|
| nmos | tt | 15 /V | 1.73 uA/um | 0.332 V | 34 | 622 MHz |
| pmos | tt | 15 /V | 0.535 uA/um | 0.437 V | 211 | 174 MHz |
| nmos | tt | 10 /V | 5.19 uA/um | 0.422 V | 33 | 1.05 GHz |
| pmos | tt | 10 /V | 1.50 uA/um | 0.522 V | 148 | 290 MHz |

The weak-inversion peak of gm/ID is 31.5 /V for both devices at tt, 37.6 /V at ss (-20 C) and 26 /V at ff (85 C). Note that the nMOS has a low intrinsic gain in this model, only 34 at L = 1 um and 53 at L = 4 um at VDS = 0.6 V, against about 200 for the pMOS. High-gain stages should use pMOS gain devices or cascodes.

## Ladder unit

An nMOS with its gate at VDD, its source at VG = 0.12 V, bulk at ground and 5 mV across it, W = 1 um (run of `python3 -m mistrim.gmid triode`, schematic models).

| L | tt | ss | ff |
|---|---|---|---|
| 0.5 um | 518 uS | 496 uS | 474 uS |
| 1 um | 282 uS | 284 uS | 252 uS |
| 2 um | 148 uS | 153 uS | 131 uS |
| 4 um | 76.1 uS | 80.0 uS | 66.6 uS |

The slow corner's lower VDD and the fast corner's higher temperature largely cancel the process shift, so the unit conductance spreads by only about 12 % over the corners at L = 1 um.
