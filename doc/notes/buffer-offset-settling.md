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

## Gain at code 0 at the fast corner

At fast code 0 the X-side pMOS cascode was in triode, because the output pMOS carries only 21 uA there and X rose to 0.33 V under VDD. The nominal input error was 353 uV, a quarter of an LSB of DNL on its own. The pMOS cascodes are now 40 um wide, the output pMOS is 1 um long and the cascode bias diode 3 um long, which brings the error to 96 uV (buffer_error bench, fast, schematic). The note "Buffer gain at code 0 and a chopped first stage" has the cause, the figures at every corner and the rows rerun after the change. The offset shares above were measured on the buffer before this change. The output pMOS later went back to 0.5 um, because the 1 um device slowed the calibrated steps at the fast low-supply crossings past the settling row (note on the output pMOS length).
