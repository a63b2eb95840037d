# Buffer gain at code 0 and a chopped first stage

The buffer's share of the DNL is 85 LSB times (V(BUSA) - V(VG_A)) over V_L, read at code 0. Over 20 seeds it was 0.41, 0.51 and 0.73 LSB at tt, slow and fast against a budget of 0.25 LSB (dnl bench, schematic). At fast the nominal share was already 0.25 LSB. This note covers the systematic part at fast, which we mended in the buffer, and a chopped first stage, which is the third attempt at the random part and which we did not adopt.

## Quick bench

The buffer_error bench takes the whole-circuit operating point at codes 0 and 255 in the high range, untrimmed, and prints the input error and its share at both codes. It has the dnl bench's instances in the dnl bench's order, so a seed draws the same mismatch in both. For seeds 1 to 3 at tt it printed 0.0782, -0.0441 and 0.3462 mV, the same as the dnl bench's bus_error_mv to four digits. Twenty seeds take about 2 minutes with two jobs.

Before any change it gave these figures (buffer_error bench, schematic, no mismatch):

| corner | error at code 0 | share at code 0 | error at code 255 |
|---|---|---|---|
| tt | 24.9 uV | 0.023 LSB | 9.5 uV |
| slow | 9.8 uV | 0.012 LSB | 5.7 uV |
| fast | 353 uV | 0.248 LSB | 87.9 uV |

Over 20 seeds at tt the share at code 0 ranged from 0.025 to 0.409 LSB.

## Low gain at fast

At code 0 the output sits at 0.11 V at fast, and the output pMOS XM6 carries only 21 uA. At ff and 85 C that needs just 0.33 V of gate drive, so X rose to 0.987 V. The pMOS side of the folded cascode needs the mirror's saturation voltage (0.27 V) plus that of its cascode (0.17 to 0.22 V) under VDD. The X-side cascode XMPC4 was left with 41 mV across it against a saturation voltage of 225 mV, and its output conductance was 120 uS. From the operating points, that cut the output resistance at X, and so the first stage's gain, by about a factor of seven against tt. The class-A sink XM5 was also out of saturation at 0.11 V (65 uS, against 37 uS from R_f), which more than halves the output stage's gain. The boost loops and the nMOS cascodes were well inside saturation, so they were not the cause.

The sink cannot be kept saturated at 0.11 V, because it runs in weak inversion and needs about four thermal voltages. The fix therefore went to the pMOS side:

- XMPC3 and XMPC4 are 40 um by 1 um in four fingers instead of 10 um by 1 um, which lowers their saturation voltage to about 0.15 V at fast.
- XM6 is 1 um long instead of 0.5 um, so it needs more gate drive and X sits 0.37 V under VDD at fast code 0. (It later went back to 0.5 um; note on the output pMOS length.)
- The cascode bias diode XMB9 is 3 um long instead of 5 um. PC rises to 0.62 V at fast and 0.34 V at slow, which keeps the mirror 50 to 80 mV out of triode at every corner with the wider cascodes.

XMPC4 is still short of saturation at fast code 0 (44 mV against 147 mV), but its conductance is far lower. The loop gain there is 42.3 dB (loop bench case 1, fast, schematic), so the 80 dB of the budget is not met at the bottom of the range at fast. At slow code 255 the lower X leaves the nMOS cascode XMC2 with 88 mV against 104 mV, which costs no measurable error (3 uV).

After the change (buffer_error bench, schematic, no mismatch):

| corner | error at code 0 | share at code 0 | error at code 255 |
|---|---|---|---|
| tt | 10.2 uV | 0.010 LSB | 4.9 uV |
| slow | 7.1 uV | 0.008 LSB | 3.1 uV |
| fast | 96.4 uV | 0.068 LSB | 17.1 uV |

The rows that share the buffer, after the change, from one run of each bench at each corner named (schematic, no mismatch unless the row says so). The column "before" repeats the CI run on commit 78f2b71 listed under Results.

| figure | tt | slow | fast | before, tt / slow / fast | bench |
|---|---|---|---|---|---|
| buffer phase margin, high range | 79.3 deg | no value | 71.7 deg | 83.8 / 93.5 / 75.4 | loop |
| buffer phase margin, low range | 75.9 deg | no value | 61.3 deg | 82.0 / 94.1 / 68.0 | loop |
| VG regulator phase margin | 65.7 deg | no value | 63.1 deg | 66.2 / 68.6 / 63.6 | loop |
| full-scale high-range step at 1 us | 0.44 mV | 0.74 mV | 0.63 mV | 0.43 / 0.78 / 0.12 | step |
| low-range step at 2 us | 0.057 mV | 0.080 mV | 0.037 mV | 0.056 / 0.078 / 0.035 | step |
| crosstalk | 0.80 mV | 0.79 mV | 1.44 mV | 0.80 / 0.79 / 1.42 | xtalk |
| supply current, dual mode | 341.2 uA | | | 341.0 | idd |
| largest DNL, worst of 20 seeds | | | 0.58 LSB | 0.605 / 0.690 / 0.646 | dnl |
| buffer share of the DNL, worst of 20 seeds | | | 0.51 LSB | 0.41 / 0.51 / 0.73 | dnl |

At slow the loop bench gave no margin. Its operating point for case 8 (channel B, dual mode, high range, code 8) failed after gmin stepping, source stepping and the transient start, so the bench stopped. Case 8 alone, and cases 7 and 8 in sequence, converged in a scratch copy (margin 100.3 degrees, dc loop gain 84.9 dB). The same deck with the previous buffer ran all 16 cases at slow and gave 93.5, 94.1 and 68.6 degrees, as in CI. The failure therefore depends on the solution that the earlier cases leave behind, and its cause is not found yet. Until the bench runs through at slow, the slow margins of this buffer are not known.

The DNL row at fast used 20 seeds. The worst DNL was 0.58 LSB at seed 16, and the buffer's share ranged from 0.001 to 0.51 LSB, so the random part still takes the share over its budget.

## Chopped first stage

We built the chopper in a scratch copy of the buffer, which was not committed. Chopping was chosen over auto-zero because an auto-zeroed stage needs a second input stage in ping-pong to keep the output continuous into 10 pF, and auto-zero folds the wideband noise down, while the noise estimate already does not fit the calibration budget.

Four choppers swap the two halves of the first stage:

- at the pair's gates (INP and INN), nMOS switches of 2 um by 0.13 um on a non-overlapping clock with a 2 ns gap
- at the folding nodes, between the pair drains with their sinks and the nMOS cascode sources (4 um by 0.13 um)
- at the boost outputs, so that each boost amplifier moves with its folding node and its offset is chopped too (1 um by 0.13 um)
- at the mirror, between the pMOS mirror drains and the pMOS cascode sources (pMOS, 8 um by 0.13 um)

The last three carry bias current, so their clock overlaps by 2 ns instead of leaving a gap, which would stop that current. The clock is 4 MHz, the controller's own, from ideal pulse sources with 0.3 ns edges. Left unchopped are only the cascodes themselves.

The mismatch runs used a small bench of the chopped buffer with the feedback network, an ideal 5 uA bias, an ideal VG and, for the ladder, a current source with 3.3 kOhm to VG and 2 pF. The same netlist with the clock held in one phase gives the continuous-time buffer with the same draw. The input error is averaged over eight chop periods and the share uses the nominal V_L of the dnl bench (0.0904 V at tt, 0.1212 V at fast). Twenty seeds at each corner, high range, schematic:

| corner, buffer | error at code 0, mean and sigma | range | worst share at code 0 | worst output ripple, code 0 / code 255 |
|---|---|---|---|---|
| tt, continuous | 35 uV, 192 uV | -329 to 482 uV | 0.45 LSB | |
| tt, chopped | 71 uV, 18 uV | 39 to 104 uV | 0.098 LSB | 3.2 mV / 4.5 mV |
| fast, continuous | 173 uV, 275 uV | -421 to 799 uV | 0.56 LSB | |
| fast, chopped | 959 uV, 59 uV | 818 to 1043 uV | 0.73 LSB | 5.7 mV / 7.3 mV |

Chopping takes the random part from 192 uV to 18 uV at tt, but leaves a residue of its own. With no mismatch the chopped error at code 0 is 74 uV at tt and 948 uV at fast, against 10 and 98 uV for the continuous buffer. At code 255 it is 22 and 120 uV. Held static, the mirror's chopper took the fast residue from 948 to 197 uV. At fast code 0, X and the diode node Y sit 0.18 V apart, so the two mirror drains sit at different voltages, and each swap moves charge between the two sides. The residue also grows faster than the clock: at 16 MHz it was 1.0 mV at tt code 0.

Output ripple on the 10 pF load with no mismatch, in LSB of 3.14 mV (high) and 0.78 mV (low):

| corner, range | code 0 | code 255 |
|---|---|---|
| tt, high | 0.71 mV, 0.23 LSB | 1.12 mV, 0.36 LSB |
| tt, low | 0.85 mV, 1.1 LSB | 0.93 mV, 1.2 LSB |
| fast, high | 2.53 mV, 0.81 LSB | 2.28 mV, 0.73 LSB |
| fast, low | 1.88 mV, 2.4 LSB | 1.71 mV, 2.2 LSB |

With mismatch the offset appears as a square wave at the first stage and adds to the ripple, up to 7.3 mV (2.3 high-range LSB) at fast. A 16 MHz clock left the ripple at tt where it was (0.65 mV), since the switching spikes then dominate it.

For settling we put the chopped buffer in channel A of a scratch copy of the step bench, at tt with no mismatch. Averaged over one chop period, the full-scale step was 0.97 mV off at 1 us rising and 0.07 mV falling, against 0.46 and 0.42 mV with the clock held. Code 0 moved up by 0.88 mV, which is the chopped residue seen at the output. The small bench above, with its ladder stand-in, settles far slower than the whole circuit, so we do not use its settling figures. At 16 MHz its output had not finished slewing at 1 us.

## Decision

The prototype does not close the 0.25 LSB budget. It would at tt (0.098 LSB worst), but at fast its residue alone is 0.67 LSB, and its ripple is 0.7 to 2.3 LSB in the high range and over 2 LSB in the low range. Integrating it would take:

- a clock pin into the IP from the controller's 4 MHz, with non-overlap logic for the input chopper and overlapping phases for the other three
- a ripple filter after the first stage or a ripple-reduction loop, because the comparator and the column lines see the ripple
- X and Y held at one voltage over the whole range, so that the mirror's chopper does not pump charge, or the mirror left unchopped and its 51 uV share kept
- every transient bench run with the clock, at a 0.5 ns step over 0.3 ns edges, which makes the step and dnl benches several times slower, and the loop bench replaced by a periodic analysis or a transient one

The product keeps the continuous-time buffer. With the gain mended at fast, the nominal share at fast is 0.068 LSB, and the random part is 0.19 mV of offset sigma, as measured before.

## Loop bench at slow

The loop bench now raises Newton's iteration limit for its operating points (`itl1=400`). With that, and with the drawn ladder, it ran through all 16 cases at slow with the mended buffer: 87.4, 86.2 and 67.6 degrees (loop bench, slow, drawn ladder extracted with capacitance only, other blocks schematic, CI run on commit 880690d). We have not shown which of the two changes let case 8 converge.
