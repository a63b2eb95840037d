# Non-monotonic major carry in 8-bit mode

The whole-circuit DNL testbench (schematic, 8-bit mode, high range, range trim at its reset value, no mismatch) gives these figures:

| corner | LSB | DNL | worst code | INL |
|---|---|---|---|---|
| tt | 2.929 mV | 1.87 LSB | 128 | 1.28 LSB |
| slow | 3.035 mV | 0.13 LSB | 192 | 0.12 LSB |
| fast | 3.043 mV | 16.9 LSB | 128 | 11.5 LSB |

At the typical corner OUTA falls from 0.49719 V at code 127 to 0.49464 V at code 128, so the converter is not monotonic there. Three mismatch draws at the typical corner give 1.69 to 2.20 LSB, all at code 128.

A least-squares fit of one weight per bit to the typical-corner file gives bit weights of 1.25, 1.14, 1.07 and 1.03 times their ideal value for bits 0 to 3, and 0.99 for bits 6 and 7. The excess halves from one bit to the next, so the error enters at the least significant end of the ladder (node N7, with the bit-0 leg and the termination) and is passed up by the division. At the slow corner the same fit gives only 1.02 for bit 0. Both errors appear without mismatch, so they come from the nominal circuit and not from unit matching. At the fast corner code 0 sits at 0.052 V, so part of that result may come from buffer A near ground rather than from the ladder.

The pattern matches the gate current of the ladder units (see the note on gate leakage): each leg gains an almost equal current, which is large against the low bits' weights and small against the high bits'. It grows by about six times from tt to fast and nearly vanishes at slow, as the gate current does. The per-bit weights can be fitted from `dnl_codes.txt` in the run folder of the dnl bench.
