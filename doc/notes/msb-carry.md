# Non-monotonic major carry in 8-bit mode

The first whole-circuit DNL run (schematic, typical corner, no mismatch, range trim at its reset value) gives a DNL of -1.90 LSB at code 128, with an LSB of 2.93 mV. OUTA falls from 0.49713 V at code 127 to 0.49448 V at code 128, so the converter is not monotonic there. The steps also alternate between about 3.67 mV (bit 0 rising) and 2.99 mV (a carry into bit 1), so bit 0 weighs about 1.25 LSB. Both errors appear without mismatch, so they come from the nominal circuit and not from unit matching.

The dnl testbench reproduces it in one run of about 6 minutes (`signoff sim build/dev/benches.toml dnl --corner tt --samples 0`). The cause is not yet found. Candidates are a weight error of the ladder in 8-bit mode (the split element from N3 to N4 and the bit-0 and termination legs at N7) and a code-dependent error of buffer A's input. The per-bit weights can be fitted from the file `dnl_codes.txt` in the run folder.
