# Gate leakage of the ladder units

The first ladder, with 5.5 um by 9 um units and their gates at VDD, missed the DNL badly once
the kit's gate current was included. We swept all 256 codes of the ladder alone, its input fed
with 30 uA and both buses held at 0.12 V (scratch bench, schematic). The largest |DNL| was
1.67 LSB at tt, 0.07 LSB at slow and 15.5 LSB at fast.

## Cause

The thin-oxide nMOS conducts gate current into its channel. A single unit with its gate at
1.2 V and its channel near 0.12 V draws 10.5 nA at tt and 59 nA at fast (107 nA at 1.32 V).
The current leaves the unit through its source and drain. It does not depend on the code,
because no node of the ladder moves with the code, but each leg's share follows its switch.
Every bit weight therefore gains an almost equal offset of about 30 nA at tt, against an LSB
of 117 nA. At the major carry seven offsets meet one, so the DNL at code 128 is about six
offsets. The current halves for roughly every 0.1 V less across the oxide and grows with the
gate area.

## Effect on the range and the trim

The gate current flows to the buses at every code, so it lowers the whole transfer by R_f times the current that reaches the output bus. At fast that is about 1.6 uA, or 43 mV. With the range trim at its reset value, code 0 of the high range sits at 0.052 V at fast (step bench, schematic), where buffer A's loop gain falls to 22 dB and the loop bench cannot close that case. The calibration bench (schematic, no mismatch) shows the trim at its top code of 15 in the high range at tt and in both ranges at fast, with the code search making up the rest (code 65 for the high-range target and 128 for the low-range target at fast, against 48 and 64 nominal). The calibrated error still meets its limit, but the trim has no margin left.

## Trials

Each trial swept the ladder alone, as above, with no mismatch. The unit gates were moved from
VDD to a separate bias, and the unit grown to keep the ladder out of saturation.

| unit gate | unit W/L | largest DNL at tt | at fast | V(N0) - VG at tt |
|---|---|---|---|---|
| VDD | 5.5/9 um | 1.67 LSB | 15.5 LSB | 0.17 V |
| 0.9 V | 8/5 um | 0.32 LSB | 1.74 LSB | 0.09 V |
| 0.8 V | 14/3 um | 0.30 LSB | 1.37 LSB | 0.04 V |

At fast every leg still gains 17 to 26 nA. About half of it comes from the units and the rest
from the steering and dummy switches, whose gates stay at VDD. A lower gate bias also shrinks
V_L, which raises the share of the buffer's input error.

## Fix

The ladder now follows the revised plan (architecture, section "Ladder gate bias").

- The units are 9.6 um by 6.5 um (62 um^2). Their gates sit on VGL, made by a diode-connected replica of a twelfth of a unit (same length, source on VG) fed with 5 uA from the mirror. I_L of 30 uA is then about half of a unit's saturation current at every corner. VGL came out at 0.82 to 0.85 V at all three corners, because the slow corner's higher threshold and the fast corner's lower mobility cancel.
- The steering, dummy, split and termination switches and the drivers' last stage run from VSW, one pMOS VGS above VGL. At tt and slow that is above VDD, so VSW sits at VDD; at fast it is about 1.1 V instead of 1.32 V.
- Every leg except the terminations has a leakage twin: a long device on VGL and a short one on VSW, with source and drain joined, behind 250 kOhm of rhigh and a switch pair driven opposite to the leg. The twin's two widths were fitted per leg from the leg's simulated excess at tt and fast (a scratch sweep of the ladder alone with ideal gate drive, one operating point per one-hot code, and the devices' own gate current from the model's `ige`).

The ladder bench (`benches/ladder.sp`) prints each leg's excess before and after its twin. At fast the excess is 17.6 to 30.0 nA before and -1.7 to 1.0 nA after, and the ladder's DNL from its one-hot operating points is 0.030 LSB (ladder bench, fast, schematic, commit 78f2b71).

| largest DNL, no mismatch | first cut | now |
|---|---|---|
| ladder alone, fast | 15.5 LSB | 0.030 LSB (ladder bench) |
| whole circuit, tt | 1.88 LSB | 0.070 LSB (dnl bench) |
| whole circuit, fast | 16.9 LSB | 0.162 LSB (dnl bench) |
