# CI time

CI runs every bench of the main configuration at three corners, the dnl and cal benches over 20 mismatch seeds at each, and then reruns a row at every corner for each planted fault. On 8 cores its wall time is about the CPU time of all runs over 8, plus the longest run of the fault phase. The last recorded CI run (commit cb27927) took 6116 s, far over the 60 minutes we allow. Most of it went to the 60 runs of the dnl staircase and the 60 calibration runs, then to the loop bench, whose operating points all fell back to gmin stepping.

We made the benches cheaper without changing a row, corner, seed, code, limit or check. Each change was compared with the bench as it was, on the same seeds, before it was adopted.

## Where a run spends its time

Single runs on this machine with nothing else running, commit 23b3d3b, drawn ladder extracted with capacitance only (`signoff sim`, one job):

| bench | corner | run time | what sets it |
|---|---|---|---|
| dnl | tt, slow, fast | 131, 122, 146 s | 49 time points a code, 25 of them in the first 100 ns after the code edge and 18 from the 50 ns cap; 12.5 s of gmin stepping at the start |
| cal | tt | 132 s | 41 time points in a quiet clock period, all of them after the clock's four breakpoints |
| loop | tt | 381 s | 32 operating points (one `op` and one inside `ac` for each case), each with dynamic gmin stepping of about 2200 Newton iterations |
| top | tt | 200 s | the same clock breakpoints over 70 us |
| startup | slow | 63 s | a 0.2 us cap on the time step over the 1 ms ramp |

Running eight dnl runs at once took each 10 to 20 % longer than one alone.

## Changes

**Clock of the controller** (`benches/controller_cosim.inc`, used by cal, top, search_tb and the co-simulation smoke deck). The 4 MHz clock was an analog pulse through 100 Ohm onto 50 fF, read by the adc_bridge. The clock drives only the controller, which is simulated as logic, but each of its four corners a period was a breakpoint, after which ngspice restarts from a step of 0.01 to 0.1 ns and doubles it up to the cap. Slower edges (25 ns) and no source resistance left the count of time points within 5 % of what it was. The clock is now a d_osc logic clock that rises 5 ns after each multiple of 250 ns, where the bridged analog edge fell (3.5 to 5.5 ns, depending on the time step), and a quiet period takes 5 time points.

With the logic clock, ngspice's time steps no longer stop at the clock edges, and d_cosim cut back every step in which the controller's outputs changed, to place them 1 ns after the edge. Icarus reports each cut as "Error: time reversal", and signoff voids such a run, so the first CI run with this clock gave no calibration or whole-circuit figure. d_cosim's output delay is now 60 ns, longer than the largest time step of any bench (50 ns in the cal bench), so every output is placed in the step where its clock edge falls and no step is cut. The controller's outputs therefore follow the clock edge by 60 ns in these benches. The strobe's decision is still sampled at the next clock edge, about 190 ns after the strobe rises, against a slowest decision of 65 ns (comparator bench). The search bench's reset case allows for the delay in the window where BUSY must stay low.

The cal run at tt went from 132 to 84 s with the same trims and codes in both ranges (14 and 48, 12 and 67), and calibration errors of 1.82 and 0.21 mV against 1.91 and 0.23 mV. At slow and fast the trims and codes are those of the datasheet's runs, with errors within 0.2 mV of them (cal bench with no mismatch). The top run at tt went from 200 to 122 s, with settle_lsb 0.1466 LSB against 0.1472 LSB, and 0.2608 and 0.1584 LSB at slow and fast.

**DNL staircase** (`benches/dnl.sp`, also the transistor staircase of the model bench). The edge region sets the cost, so shorter holds would save little: every 1 LSB step settles with a time constant near 150 ns and needs about 600 ns to come within 0.1 mV at tt, whatever bits change (a hold of 0.6 us on the low bits would have saved 2 of about 30 time points a code). We loosened the time-step tolerance to trtol = 200, raised the cap from 50 to 200 ns, and set xmu = 0.45. The damping is what makes the longer steps usable. With plain trapezoidal integration and a 200 ns cap the output jumped by up to 0.13 mV between time points late in a hold at fast (seed 1), so the two-read check failed, and gear integration cost more time points than the reference at the same accuracy. The operating point skips the first Newton attempt, which did not converge in any of our runs, and goes straight to gmin stepping.

| corner, seeds 1 to 8 | trtol | largest DNL before (LSB) | after | largest change | drift after (mV) |
|---|---|---|---|---|---|
| fast | 200 | 0.150959 to 0.31428 | 0.152379 to 0.31464 | 0.0098 | 0.029 to 0.040 |
| slow | 200 | 0.116793 to 0.345963 | 0.116122 to 0.346416 | 0.0055 | 0.041 to 0.051 |
| fast | 100 | 0.150959 to 0.31428 | 0.148124 to 0.313186 | 0.0047 | 0.019 to 0.026 |
| slow | 100 | 0.116793 to 0.345963 | 0.115791 to 0.345954 | 0.0032 | 0.043 to 0.051 |
| tt | 100 | 0.119819 to 0.316116 | 0.114287 to 0.319224 | 0.0082 | 0.019 to 0.023 |

The limit's margin is 0.27 LSB at its worst corner, so a tenth of it is 0.027 LSB. We first took trtol = 100 and then 200, after the runs above with 200 at fast and slow. At fast, seed 1, the settled codes moved by at most 0.027 mV with 200 and 0.019 mV with 100. With eight runs at once, a run at fast took 68 to 74 s with 200 (one 102 s) and 77 to 89 s with 100, against 122 to 187 s for the old deck on the same seeds. The tt seeds were not run again with 200.

**Loop bench** (`benches/loop.sp`). Each case took its own `op` for the bus check and then `ac`, which computes the operating point again. With `keepopinfo` the AC run keeps its operating point as a plot, and the check now reads that plot, so each case takes one operating point, the one the AC run is linearised about. Skipping the first Newton attempt (`noopiter`) saves 400 iterations an operating point. The run at tt went from 381 to 191 s, slow took 205 s and fast 191 s, and every margin is the same to 0.001 degree (82.36, 79.69, 65.70 degrees at tt).

**Start-up bench** (`benches/startup.sp`). The time step is capped at 1 us on the ramps, in place of 0.2 us. The start itself is a fast edge, which its tight truncation control (trtol = 1) already resolves. At slow the run went from 63 to 33 s, with every figure unchanged (start-up time 0, ILA 26.4408 uA, NC 0.684082 V, start-up device 0.000183 nA).

## CI after the changes

The CI run on commit 3a08974 (clean clone beside the shared documents, empty HOME, 8 cores) took 3175 s and exited with 0: the spec check 2274 s, the fault check 870 s, the ladder's configuration, the build and the tests the rest. An earlier run on commit 9bff781, with the same benches but for the cal bench's reference, took 1845 s for the spec check, so the same work varies by about 30 % on this machine. The README lists each bench's CPU minutes.

The fault check is now the slowest part for the work it does. signoff runs two corners of each fault at a time, and the Miller fault's loop bench took 9.6 and about 9 minutes at tt and fast (4.9 at slow), against 4.4 minutes a run in the spec check, because ten fault runs start at once on eight cores. Each of the loop bench's 16 operating points takes about 2200 Newton iterations of dynamic gmin stepping, whether the bench holds one copy of the circuit or two (a copy of its slow deck, case 1 alone), and neither gminfactor, abstol, vntol, the final gmin nor taking the code pins' 1 kOhm out changed that count.

## Tried and not adopted

- Source stepping in place of gmin stepping reached the operating point of the dnl bench at tt in a third of the iterations, and the loop bench at tt in 230 s. At slow it failed: the loop bench's first case stopped on a singular matrix at the buffer's Miller zero node CZ, and 6 of 8 dnl seeds had no operating point. Fixed-step gmin and source stepping (`gminsteps=10`, `srcsteps=20`) failed there too. Both benches stay on dynamic gmin stepping.
- A full set of `.nodeset` values from a converged solution let Newton converge in 7 iterations, and the mirror alone converges from its five bias nodes. Leaving out the nodes of the ladder, either buffer or the comparator made Newton fail again, so a usable set would be most of the circuit's nodes for every corner and seed.
- Trapezoidal integration with xmu = 0.45 in the cal bench took a run from 70 to 62 s at tt, with errors of 1.885 and 0.229 mV. The bench stays on gear, which it took after a trapezoidal run stopped on a fast seed (note on the calibration time step).
- ngspice's transient operating point (`optran`) on the loop bench's slow deck did not converge in 35000 iterations.
- A dnl deck without the comparator and without channel B would have about 11 % fewer transistors (58 of 508, with the extracted ladder's 228). In 8-bit mode bus B connects only to off switches, so without buffer B it would float, and the VG regulator would sense at one tap. We did not build it.

## Failures met

- The first CI run with the logic clock (commit 1175f6e) gave no calibration or whole-circuit figure, because signoff voids a run whose log holds Icarus's "time reversal" errors. The cause and the 60 ns output delay are described above.
- The next CI run (commit 9bff781) lost one of the 60 calibration runs: at slow, seed 20, the transient stopped with "Timestep too small" on node IREF at 27.62 us, when reset set the trim back for the low-range sequence. The bench drew its 10 uA from an ideal current source with no capacitance on the node. The cal bench now draws it as the start-up bench does, through 100 MOhm with a compliance diode and 200 fF of pad and wiring, and the seed ran through in a copy of its deck with either change alone and with both.
- A search bench run with the comparator fault stopped, because the fit's comparator ramp began with a decision of 1 below the threshold: the latch starts in either state, so the first strobe of each ramp is now a warm-up that is not read.
