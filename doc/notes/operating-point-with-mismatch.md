# Operating points of the whole IP with mismatch

In the first 20-seed runs of the DNL bench, four of the sixty seeds stopped before the transient (slow seeds 2, 5 and 20, tt seed 15): dynamic and true gmin stepping, source stepping and the transient operating point all failed (dnl bench, 20 seeds at every corner, schematic). The bench then used the KLU solver.

## Cause

The KLU solver. The same decks with the default sparse solver converged for every failing seed we tried (slow seeds 2, 5 and 20 and tt seed 15), and so did KLU with `rshunt` at 1e12 Ohm on slow seed 5 (scratch copies of the failing decks, operating point only). The kit's own ngspice set-up warns that KLU does not work for every simulation. The DNL bench no longer uses it, and no other bench does.

Before the solver was found, a copy of the slow seed 2 deck with KLU and ngspice's transient operating point with a 20 us supply ramp (`optran 1 1 1 10n 40u 20u`) ended in a low-current state of the mirror: NC at 0.23 V instead of 0.68 V, the VG reference current near zero, VG at 1.7 mV and OUTA at 0.475 V at code 0. The mirror's cascode gate PC, its nMOS reference NB and its nMOS cascode gate NC bias one another, so the mirror is a self-biased loop that can have a second solution. We did not settle whether that state was a solution or only a slow start within the 40 us. The top bench, which ramps the supply and the reference from zero, starts correctly at every corner with no mismatch.

## Fix

- The DNL bench uses the default solver.
- The benches that take an operating point of the whole IP give `.nodeset` starting values for PC, NB, NC, PT, VG and VGL, taken from the typical corner. They only guide the first iterations.
- A start-up device for the mirror's bias loop, and a power-up run with mismatch at slow, are still open and stand in the pending list.
