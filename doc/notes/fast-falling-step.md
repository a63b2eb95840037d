# Falling full-scale step misses 1 us at the fast corner

At the fast corner (ff, 1.32 V, 85 C, rppd and MIM at bcs) the untrimmed high range runs from 0.052 V at code 0 to 0.828 V at code 255. With the first VG regulator the step testbench measured 2.17 mV of error 1 us after the 255 to 0 step, against the 1.5 mV allowed, while the rising step was within 0.03 mV. At the typical and slow corners code 0 sat at 0.122 V and 0.148 V, and the falling error was 0.43 mV and 0.05 mV.

## Cause

The falling step moves the whole ladder current, about 30 uA, from VG to the output bus in a few nanoseconds. Until the regulator answers, its sink keeps drawing that current out of VG, so VG dips by 34 mV and the buffer's target (VG times 1 + R_f/R_g) dips with it. OUTA follows the recovering target and undershoots its final level by about 30 mV.

Near 20 to 50 mV both output devices of buffer A are starved. The sink XM5 is in triode and carries 14 to 28 uA instead of 59 uA, so XM6 carries as little and X rises to 1.00 to 1.05 V, within 0.04 V of P4. The pMOS cascode on the X side is then in triode and the buffer loses most of its gain. The loop testbench gives only 22 dB of loop gain at code 0 at fast, against 66 dB at tt. OUTA climbs out of the undershoot with a time constant of about 0.18 us, which leaves 1 to 2 mV at 1 us.

## Trials

Each trial ran a scratch copy of the step testbench at fast (schematic) with the regulator fix of the crosstalk note already in place. The error is read 1 us after the falling step.

| change | error at 1 us |
|---|---|
| none | 1.08 mV |
| XM5 biased from its own weak-inversion diode, 500 um by 2 um | 1.19 mV |
| XM5 at 40 um (48 uA) | 0.99 mV |
| weak-inversion XM5 with XM6 at 40 um or 30 um | 2.33 or 3.43 mV |
| weak-inversion XM5, pMOS mirror 32 um by 8 um, PC raised | 3.93 mV |
| buffer Miller capacitor 1.4 pF | 0.33 mV, then 1.0 mV overshoot at 1.1 us |
| regulator standing current 23 uA | 0.88 mV |
| VG capacitor 4 pF | 0.96 mV |
| regulator Miller capacitor 2.0 pF | 0.20 mV |

Changes to the output stage that keep more current near ground lower X, but a narrower XM6 or a wider mirror slows the loop more than the extra headroom helps. The undershoot itself comes from the VG dip, so a faster regulator is the effective fix.

## Fix

The regulator's Miller capacitor is 2.0 pF instead of 2.5 pF. VG now recovers in about 0.1 us, the undershoot is 20 mV, and the error stays under 0.34 mV from 1 us on. The buffer is unchanged.

| corner | code 0 | rising | falling |
|---|---|---|---|
| tt | 0.120 V | 0.075 mV | 0.209 mV |
| slow | 0.140 V | 0.386 mV | 0.091 mV |
| fast | 0.052 V | 0.062 mV | 0.206 mV |

These figures come from the step testbench on the schematic, run with the same cells from a scratch configuration that lists the bench as `signoff/mistrim.toml` does. The falling figures equal those of the CI run.

The low loop gain of buffer A at code 0 at fast remains. It adds about 0.5 mV of static bus error there, and loop case 1 at fast is reported as not closed by the loop testbench.
