# Buffer offset against settling

An early 40-sample mismatch run gave an input offset sigma of 0.29 mV (offset scratch testbench, tt, schematic), with an 8 um by 2 um pMOS mirror that alone gave 265 uV. Two attempts to cut the offset broke the settling:

- A 32 um by 16 um pMOS mirror took the mirror share to 32 uV but put the mirror pole near 1 MHz. The step was 27 mV off after 1 us and the low-range phase margin fell to 47 degrees.
- Boost amplifiers of 4.8 um by 8 um instead of 1.2 um by 2 um put a second pole in the boost loop. The output then crept for microseconds, 25 to 65 mV off after 1 us.

The mirror is now 16 um by 8 um and the boost devices stay small. The offset sigma is 0.19 mV over 100 samples, and the full-scale step is 0.55 mV off after 1 us at tt. Runs with mismatch on one device group at a time (40 samples each) give these shares:

| devices | sigma |
|---|---|
| input pair, 640 um2 each | 92 uV |
| folding sinks, 1800 um2 each | 79 uV |
| pMOS mirror, 16 um by 8 um | 51 uV |
| cascodes and boost amplifiers | 96 uV |
| bias and output stage | 1 uV |

Reaching 0.1 mV needs either more pair current, so that every load device counts less, or the chopping fallback.
