# Wide single-finger MOS devices

A pMOS bench mirror with `w=60u l=10u ng=1` delivered 12.7 uA where 28 uA was expected, and the buffer outputs of the loop testbench sat 0.4 V too high at code 0.

A DC check at one bias showed the current of a single finger is not proportional to its width once the finger is wider than about 10 um (tt, scratch bench):

| device | current |
|---|---|
| pMOS w=10u l=10u ng=1 | 2.74 uA |
| pMOS w=40u l=10u ng=1 | 6.16 uA |
| pMOS w=60u l=10u ng=1 | 5.68 uA |
| pMOS w=60u l=10u ng=6 | 16.4 uA |
| nMOS w=10u l=2u ng=1 | 11.8 uA |
| nMOS w=80u l=2u ng=1 | 177 uA |

We keep every finger at 10 um or less (ng at least w/10u) in the buffer, the VG regulator, the feedback network and the loop testbench. The same rule should hold for any other block that uses wide devices.

The comparator's input pair (`w=16u l=2u`) was the last device to break the rule. It is now two
8 um fingers (`ng=2`) with the same W and L, and the comparator and calibration benches were run
again on it (`comparator-bench.md`).
