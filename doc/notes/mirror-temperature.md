# Scale drift with temperature at a held trim

MISTRIM calibrates at power-up only, so a chip that powers up cold and then warms keeps the trim of its cold search. At a held trim the whole output scale rose with temperature: VG went from 0.1235 to 0.1302 V (+5.5 %) between -20 and 85 C at ss with rppd wcs and trim 12, and code 255, which is (1 + R_f/R_g) VG, followed by 54 mV. A chip calibrated at -20 C and 1.08 V then ran code 255 29 to 47 mV under VDD at 85 C with no mismatch, where the output pMOS XM6 is in triode and the rising step to the top codes settles slowly.

## Failing case

The `held_trim` bench (`benches/crossings.toml`, `make held-trim`) runs the controller's high-range search at -20 C and 1.08 V, holds the trim it left on the trim pins, and steps the host codes to and from code 255 at 85 C. With no mismatch, on the cells of commit 3eb5cc6 (schematic blocks with the extracted ladder):

| corner | trim of the cold search | code 255 at 85 C | worst error 1 us after a step (row: 0.5 LSB) |
|---|---|---|---|
| slow (ss, rppd and MIM wcs) | 12 | 1.033 V | 1.09 LSB |
| fast_cold_low_supply (ff, bcs) | 25 | 1.051 V | 0.75 LSB |

## Cause

At a held trim the rppd resistors account for +1.8 % between -20 and 85 C (R_REF alone at 5 uA, typical). The rest came from the mirror. The trimmed current I_T at trim 12 rose from 9.42 to 9.71 uA (+3.1 %) at ss and from 9.54 to 10.00 uA (+4.8 %) at ff, while the 5 uA into the nMOS reference diode stayed put (scratch DC deck of the IP with 0 V sources in the mirror's branches, schematic). The reference diode had a cascode inside it, gated from a long nMOS diode (NC). Hot, the reference's gate NB falls (0.38 to 0.34 V at ss) while that NC rises (0.68 to 0.77 V), so the cascode went into triode, with 11 mV across it at ss and 85 C, and the reference's drain followed NB. The trim sources' drain, held by the trim cascode, sat 18 mV above the reference's drain at -20 C and 125 mV above it at 85 C (213 mV at ff), and the L = 4 um sources gave 3 to 5 % more current through their output conductance. The note on the mirror ratio had matched the two drain voltages at tt only.

## Fix

- The nMOS reference is a plain diode, so its drain is its gate NB.
- NC comes from a stack of two diodes on the 2.5 uA branch: two unit fingers of the reference (2 um by 4 um each) under a 4 um by 0.5 um replica of the trim cascode, each at its original's density. The trim cascode's source, the trim sources' drain, then sits at NB at every corner and temperature (within 2 to 36 mV across the trim codes, from the cascode's density).
- The new NC is 0.48 V at ff and 85 C, against 0.68 V before, and the old start-up diode from PC to NC would have carried 98 nA at the fast corner (PC sits 0.18 V above NC there). Start-up now senses NB instead: a weak pMOS (0.15 um by 20 um, 0.2 to 0.35 uA) holds node SU high while the reference carries nothing, an nMOS of the reference's size on NB pulls SU to within 6 mV of VSS once it does, and XMSU (gate SU) pulls PC down into NCM only in the dead state. Its source sits at NCM, 0.26 to 0.38 V above its gate once the mirror is up, so it carries 3 pA or less at the corners.

With the fix, I_T at trim 0 and trim 31 moves by 0.25 to 0.37 % between -20 and 85 C at ss and ff (same scratch deck), and VG at a held trim by +2.6 % at ss and +2.8 % at ff, of which 1.8 % is the rppd and about 0.6 % the VG reference source (a series stack) against the ladder sources.

## Attempts on what was left

The mirror change alone left one miss. Over the 20 seeds at slow, seed 18 calibrated at trim 14 with code 255 at 0.996 V, ran it at 1.026 V at 85 C and missed with 0.76 LSB on the rising step, and seed 3 stopped with "timestep too small" at 9.86 us in the search, 49 ns after a controller output edge. At fast_cold_low_supply every seed met, the worst 0.229 LSB (`signoff sim` of the held_trim bench on the mirror change alone, before the wire load on TD and the buffer change). The failed seed's own held deck, run again with one change at a time in its buffer:

| buffer | worst error at 85 C, seed 18 at slow |
|---|---|
| as before (XM6 72 um, 1.51 pF) | 0.760 LSB |
| XM6 96 um | 0.595 LSB |
| Miller capacitor 1.39 pF | 0.520 LSB |
| both | 0.389 LSB |

Near the top XM6 is in triode and the output stage's gain is under one, so the loop's bandwidth there falls with that gain over the Miller capacitor; a wider XM6 raises the gain and a smaller capacitor the bandwidth. Seed 3's own deck completed with a 10 ns cap on the time step and also with a 5 fF wire load on TD, the trim sources' common drain, which had none; the wire load was kept. The 1.39 pF capacitor had left the DNL staircase at fast still moving on earlier cells (note on settling after calibration); here the dnl bench at fast over 20 seeds reads every staircase within 0.081 mV of settled (limit 0.1 mV), with the largest DNL 0.653 LSB (0.8 LSB), and the loop bench gives at least 57.7 deg (both `signoff sim` on the delivered cells).

## Bench notes

- With the new mirror and no wire loads on its new nodes, the cal bench stopped at slow, seed 1, with "timestep too small" at 19.86 us. Its own deck completed with a 1 ns print step and also with 2 to 5 fF wire loads on NB, NC, NCM and SU, which the schematic convention asks for anyway; the wire loads were kept, and the 20 seeds at slow then all ran (`signoff sim` of the cal bench). Seed 3's stop above was the same kind of stop in `cal_step`.
- The held_trim bench first lost one seed's figure because ngspice's notes on stderr landed inside a printed line of its log (stdout block-buffered into the same file). The project's ngspice runner now line-buffers stdout.

## Result

On commit f864497, schematic blocks with the extracted ladder, controller through d_cosim (`make held-trim` commands, each corner in its own `signoff sim` call):

| corner of the search | no mismatch: trim, code 255 at 85 C, worst error | 20 seeds: trims, code 255 at 85 C, worst error (row: 0.5 LSB) | largest drift over the last microsecond (row: 0.1 LSB) |
|---|---|---|---|
| slow | 12, 1.002 V, 0.281 LSB | 9 to 14, 0.957 to 1.026 V, 0.389 LSB | 0.024 LSB |
| fast_cold_low_supply | 25, 0.995 V, 0.067 LSB | 23 to 28, 0.976 to 1.029 V, 0.159 LSB | 0.017 LSB |

Between the search and the steps at 85 C code 255 rises by 2.3 and 2.6 % with the trim held without mismatch, and by 1.6 to 3.6 % over the seeds. The other direction was run once without mismatch: searches at 85 C and steps at -20 C give 0.057 LSB at fast_low_supply and 0.144 LSB at fast_low_supply_wcs (same bench and commit).

In the clean-clone CI run of the same commit every row that held before still holds. The high range's calibrated ends over 20 seeds moved inward by 2 to 6 mV against the CI run of 3eb5cc6 (code 0 at most 0.148, 0.147 and 0.148 V at tt, slow and fast, code 255 at least 0.943, 0.927 and 0.943 V). The added mirror devices change the mismatch values that every later device draws for a given seed, so the two runs do not hold the same samples. With no mismatch the ends moved by -0.4 to +0.7 mV (code 0) and -2.9 to +4.3 mV (code 255), within a trim step (cal bench, `signoff sim`, both commits).

## Cost

The wider XM6 lowers buffer A's DC gain at ff (55.8 dB at code 0 at fast_low_supply against 58.2 dB on the cells of commit 3eb5cc6, headroom bench) and raises the buffer's share of the DNL. In the CI run of f864497 that share is 0.77, 1.08 and 1.04 LSB at tt, slow and fast against 0.38, 0.51 and 0.90 LSB in the CI run of 3eb5cc6, and the largest DNL 0.52, 0.65 and 0.65 LSB against 0.55, 0.59 and 0.72 LSB. With the mirror change and the 72 um device the dnl bench at fast over 20 seeds gave a share of 0.81 LSB and a DNL of 0.554 LSB (`signoff sim`). The low range's phase margin at fast is 57.7 deg against 59.8 deg. The start-up sensor's weak pull-up draws 0.2 to 0.35 uA.
