# Mirror start-up

The mirror's cascode gate PC, its nMOS reference NB and its nMOS cascode gate NC bias one another. PC is a pMOS diode that carries what XMCBN (gate NB) draws, and NB and NC are nMOS diodes fed through pMOS cascodes gated by PC. With no current anywhere, PC sits near VDD, every pMOS cascode is off, and NB and NC stay near VSS.

## What we found

We broke the loop at the gate of XMCBN, drove that gate from a swept source and read the NB that the rest of the mirror returned (scratch DC sweep of the mirror, drivers, ladder and switch rail with the buses on sources, schematic). At tt, slow and fast the returned NB crosses the driven one once, at the working point (0.31, 0.36 and 0.26 V). With the gate at 0 V the loop still returns 0.10, 0.09 and 0.13 V, because leakage and gate current pull PC 0.2 V below VDD. The mirror therefore has no second DC solution at the corners, and the low-current state is a slow start.

A supply ramp puts the mirror into that state. PC follows VDD and NB and NC stay low, and the loop then leaves the state on leakage alone. In a scratch ramp of the mirror, drivers, ladder and switch rail at slow, ILA stayed at zero through a 100 us ramp, with PC at 0.85 V and NC at 0.17 V when the supply settled. At slow with a 100 us ramp the mirror stayed off until 7.6 us after the supply had settled (startup bench, slow, schematic, mirror without the start-up device). Over 20 mismatch seeds at slow the wait was 5.3 to 10.2 us (startup bench, slow, schematic, device removed). Removing a device changes the draws, so these are not the same samples as the runs with it. With an nMOS mirror as the bench reference instead of the source-measure model, the nominal wait was 16.6 us, so the delay depends on leakage that nothing controls. The controller's bias wait is 20 us from reset. At tt and fast, and with the 1 ms ramp at slow, the mirror came up during the ramp even without help.

The state seen earlier on the slow seed 2 deck (NC at 0.23 V, VG near zero) matches this picture, since NC crept from 0.17 to 0.21 V in the scratch ramp while the mirror waited.

## Fix

A diode-connected nMOS (XMSU, 1 um by 1 um) runs from PC to NC. In the dead state PC is more than a threshold above NC, so XMSU pulls PC down and lifts NC, and both moves turn the loop on. Once the mirror is up, PC sits 0.29 V below NC at slow, 0.13 V below at tt and 26 mV above at fast, far under a threshold, so XMSU carries only a subthreshold current. Over 20 seeds at fast PC was 16 to 34 mV above NC and XMSU carried 0.25 to 0.81 nA (operating points of the whole IP, fast, schematic). XMSU touches only cascode gates, so it cannot move the trimmed currents.

The startup bench ramps the supply over 100 us and over 1 ms with the whole IP on transistors. The bench reference draws 10 uA that rises with the supply, through 100 MOhm, with a diode as its compliance limit. With XMSU the mirror follows the reference during the ramp at every corner, and ILA reaches 90 % of its final value at 0.90 to 0.91 of the ramp time, as the reference does (startup bench, tt, slow and fast, schematic).

| corner | ILA at the end | NC | current in XMSU | start after the ramp |
|---|---|---|---|---|
| tt | 27.72 uA | 0.678 V | 11.6 pA | 0 |
| slow | 26.44 uA | 0.684 V | 0.18 pA | 0 |
| fast | 29.43 uA | 0.685 V | 0.46 nA | 0 |
| slow, 20 seeds | 25.49 to 27.05 uA | 0.678 to 0.690 V | 0.14 to 0.24 pA | 0 for every seed |

The trimmed currents did not move. The ladder bench gives I_L = 27.698 uA at tt before and after the change, and a DC sweep of the mirror alone over the 16 trim codes at tt gives the same ILA and IVG to 0.1 nA at every code (26.402 to 31.473 uA and 4.345 to 5.181 uA, scratch deck, schematic).

## Later change

When the trim cascode's gate NC was rebuilt from replicas, NC at ff and 85 C fell to 0.48 V, and this XMSU would have carried about 100 nA at the fast corner. The start-up now senses NB, and XMSU's gate is driven by that sensor (note on the scale drift with temperature at a held trim). The table above is for the diode.

## Bench notes

- An ideal current source on IREF drags a dead mirror's IREF to any negative voltage and starts it by force, so the bench reference has a compliance limit.
- An nMOS mirror sink on IREF, and then the diode-clamped source, stalled ngspice ('timestep too small') on several of the 20 mismatch seeds at slow, at the instant the mirror snaps on. With `trtol=1` every seed ran, at about 1 minute a run.
- `reset` in an ngspice control loop drops saved device currents, so the bench gives its save list again after each reset.
