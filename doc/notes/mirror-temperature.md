# Scale drift with temperature at a held trim

MISTRIM calibrates at power-up only, so a chip that powers up cold and then warms keeps the trim of its cold search. At a held trim the whole output scale rose with temperature: VG went from 0.1233 to 0.1301 V (+5.5 %) between -20 and 85 C at ss with rppd wcs and trim 12, and code 255, which is (1 + R_f/R_g) VG, followed by 54 mV. A chip calibrated at -20 C and 1.08 V then ran code 255 within 11 to 48 mV of VDD at 85 C, where the output pMOS XM6 is in triode and the rising step to the top codes settles slowly.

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

## Result

RESULT_TABLE

## What is left

LEFT_TEXT
