# Mirror currents 14 % high

The first mirror gave 32.6 uA into the ladder with the trim at its reset value, where 28.1 uA
was expected, and the VG reference current was high by the same share (scratch DC bench of
the mirror alone at tt, outputs held at their working voltages by sources, not committed). Code 255, which is
VG times (1 + R_f/R_g), would then have sat near 1.08 V at the slow corner.

## Cause

The nMOS reference diode and the trim sources ran at 0.31 uA/um with L = 4 um, in weak
inversion (VGS 0.26 V). The diode's drain sat at its VGS and the trim sources' drains at the
pMOS diode's 0.74 V, and at that density the drain voltage alone moved a copy by 20 %. A
denser copy (2.5 uA/um) still differed by 5 %.

## Fix

The trim sources now sum through one nMOS cascode into the trimmed pMOS diode, and the nMOS
reference diode has a matching cascode, both gated from a long nMOS diode (NC, 0.68 V). The
reference and the trim sources then see the same drain voltage (0.29 V). The same bench gives
27.7 uA at tt, 26.4 uA at slow and 29.4 uA at fast with the trim at its reset value; the
spread left over is removed by the range trim.

The drain voltages were matched at tt only. Hot, the reference's cascode went into triode and
the trim sources gave 3 to 5 % more current at 85 C than at -20 C; the reference is now a
plain diode with the trim cascode's gate made from replicas (note on the scale drift with
temperature at a held trim).
