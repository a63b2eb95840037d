# A low-current operating point of the mirror at slow

With mismatch seed 2 at slow, the DNL bench stopped before its transient: dynamic and true gmin stepping, source stepping and the transient operating point all failed (dnl bench, slow, 4 seeds, schematic). The other three seeds at slow and four at fast ran.

## Cause

The mirror's cascode gate PC, its nMOS reference NB and the nMOS cascode gate NC bias one another, so the mirror is a self-biased loop with a second, low-current solution. A copy of the failing deck with ngspice's transient operating point and a 20 us supply ramp (`optran 1 1 1 10n 40u 20u`) ended in that solution: NC at 0.23 V instead of 0.68 V, the VG reference current near zero, VG at 1.7 mV and OUTA at 0.475 V at code 0. Whether a real power-up can stay there, or only starts slowly through it, was not settled. The top bench, which ramps the supply and the reference from zero, starts correctly at every corner with no mismatch.

## Fix

The benches that take an operating point of the whole IP now give `.nodeset` starting values for PC, NB, NC, PT, VG and VGL, taken from the typical corner. With them the failing seed converged in 8 s, through dynamic gmin stepping, to OUTA at 0.1416 V, VGL at 0.835 V and VG at 0.114 V (scratch copy of the failing deck, schematic).

Starting values only guide the solver. A start-up device for the mirror's bias loop, and a power-up run with mismatch at slow, are still open and stand in the pending list.
