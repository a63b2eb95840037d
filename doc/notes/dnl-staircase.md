# DNL bench runs a staircase, not 256 operating points

The DNL row needs the settled output of all 256 codes at every corner over 20 seeds, in CI. The first cut's bench took 5 to 9 minutes a run, too long for 60 runs.

## Operating points do not help

The first DNL bench took one `op` per code with the code pins driven from sources through 1 kOhm. At the typical corner every operating point of the whole circuit needed dynamic gmin stepping, about 1900 Newton iterations and 6 s, so 256 codes would take about 26 minutes for one corner and one seed. A `dc` sweep of a code source (bits decoded from it at the source side) did not help: every point of the sweep, even one bit away from the last, again fell back to gmin stepping, with or without `rshunt`.

We looked for the cause on scratch decks of the new ladder at tt (schematic):

- The ladder alone, its gates driven by ideal sources, swept 16 codes by `dc` in 701 Newton iterations with no gmin stepping.
- The drivers alone swept at about 27 iterations a code.
- Mirror, drivers and ladder together, with the buses on ideal sources, took 143 s for 16 codes, with gmin stepping at every code. Holding each code for two sweep points brought that to 4 s, so the jump of the logic nodes from one code to the next is what Newton cannot follow from the last solution.
- The whole circuit without the comparator still fell back to gmin stepping at every point with the doubled points, and did not finish 32 points in 8 minutes. With the buffers' and regulator's loops closed, the first Newton step after a logic jump throws the high-gain nodes far off.

A slow code ramp (1 us edges) failed too, with 'timestep too small' while an input inverter crossed its threshold, so the code must change with real, fast edges.

## Staircase

The bench runs the 256 codes as one binary-count transient from 3 us, with the bit sources' real 5 ns edges, one code every 1 us. Code k is read 20 ns before the next code and again 100 ns earlier, and the two reads must agree within 0.1 mV. With a tail time constant near 150 ns that leaves each code within about 0.03 LSB of its final value.

With the time step capped at 100 ns, 5 of 20 seeds at fast failed that check by 0.10 to 0.14 mV after the carries into codes 64 and 192 (dnl bench, 20 seeds at fast, schematic), and a 1.5 us hold did not cure it. A transient of the failing seed showed the output settled to 5 uV by 900 ns and then a step of 0.08 mV at 1.38 us with no code change, an artifact of the loose time-step tolerance with large steps. With the cap at 50 ns the same seed moved by at most 0.01 mV, its codes agreed within 0.034 mV with a 1.5 us hold, and one run took 2 min 48 s (copies of that seed's deck, fast, schematic). The first point must agree with the operating point within 0.1 mV. Otherwise the bench removes its code file and exits with an error. The post script runs the project's linearity extraction on the file, which also fails on a short file.

Most of the run time is the model evaluation at the time points of each code change. The time-step tolerance `trtol` is 50 instead of 7. The KLU solver was tried and dropped, because with it the operating point failed for some mismatch seeds (note on the operating points with mismatch). At tt with no mismatch this staircase and one with the default tolerances and solver (the first cut's settings, on the same circuit) differ by at most 0.019 mV (code 128, rms 0.0035 mV), and the largest DNL was 0.0687 LSB against 0.0707 LSB, both at code 254. The default settings took 3 min 27 s and ours about 2 min 20 s while the machine was shared (dnl bench at tt with KLU and a 1 us hold, schematic, and a copy of its deck with the option line changed).

V_L, V(N0) - VG, VGL, VSW and the ladder's gate current come from the operating point at code 0, before the transient. I_L is the sum of the drain currents of the bus-end units of every leg (the two terminations included), and g is the drain conductance of the bit-0 bus-end unit, whose drop is under a millivolt, so its drain conductance equals its channel conductance. The gate current is what VGL and VSW draw beyond the replica and the clamp. The device names are those of the schematic ladder. An extracted ladder will need another way to reach that unit.

## Later settings

To bring CI under an hour the staircase now runs with trtol = 200, a 200 ns cap and xmu = 0.45, which damps the trapezoidal rule enough that the longer steps no longer leave the jumps described above. Over seeds 1 to 8 at fast and slow the largest DNL moved by at most 0.01 LSB and the drift stayed at 0.051 mV or less (note on CI time).
