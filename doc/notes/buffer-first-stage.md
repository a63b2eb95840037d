# Buffer gain at a 0.12 V input level

The first buffer was a plain two-stage Miller amplifier: a pMOS pair with an nMOS mirror load, then an nMOS common-source output with a pMOS current source. Its open-loop gain was 52 to 54 dB over the high range at tt (bufdc scratch bench, schematic), far from the 80 dB needed.

## Cause

- With the gates at 0.12 V, the pair drains must stay near 0.3 V, so the nMOS mirror load runs at Vds = Vgs = 0.27 V. The kit's lv nMOS has an intrinsic gain of only about 30 at that drain voltage, whatever its length (23 at L = 1 um, 37 at 10 um, 32 at 30 um). The first stage gave 34 dB.
- The output stage drives the feedback network (R_f + R_g, about 31 kOhm), which loads it more than the devices do. It gives 19 to 23 dB at 50 to 90 uA.

## Fix

We moved to a folded cascode first stage with a pMOS common-source output and an nMOS sink. The folded nodes F1 and F2 sit near 0.3 V, which leaves the pair 0.15 to 0.2 V of drain headroom. The nMOS cascodes are regulated by one-transistor boost amplifiers, because a plain nMOS cascode has the same poor intrinsic gain. Gain is now 91 to 103 dB at tt over 0.16 to 0.94 V (bufdc scratch bench, schematic).
