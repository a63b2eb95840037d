# Crosstalk over 3 mV at the slow corner

In dual 4-bit mode, high range, a full-scale step of one channel (code 0 to 15 and back) moves the settled output of the other channel, which holds code 8. With the first VG regulator the xtalk testbench gave these shifts on the schematic:

| corner | B moved by A's step | A moved by B's step |
|---|---|---|
| tt | 0.67 mV | 0.67 mV |
| slow | 3.47 mV | 3.45 mV |
| fast | 1.70 mV | 1.69 mV |

The slow corner missed the 3 mV limit. The shift was the same on both edges and went away when the step was undone, so it was a static dependence of one output on the other channel's code.

## Cause

We took the operating point of the whole circuit at slow with A at code 0 and at code 15, B at code 8 (scratch testbench, schematic). VG rose from 116.05 to 116.49 mV, and OUTB rose by 3.47 mV, which is the VG shift times 1 + R_f/R_g. The bias lines of the buffers (IBA, IBB), of the regulator (IBV) and the mirror's PC, PT and IREF moved by less than 0.1 uV. The shared bias was therefore not involved.

The step moves about 30 uA of dump current into VG, so the regulator's output resistance was near 15 Ohm against the 13 Ohm allowed. A DC sweep of the regulator alone gave 16.0, 13.5, 15.6 and 30.3 Ohm at 1, 10, 30 and 79 uA of dump current at slow. Its error amplifier output X sat at 0.78 to 0.86 V, because the source follower to the sink gate needed 0.46 V at -20 C. That left the pMOS cascode on the X side only 0.14 to 0.07 V, so the amplifier lost its gain as the dump current grew.

A smaller follower shift alone did not work. The folded nodes F1 and F2 were set by a long diode at NC and sat at 0.20 V at slow but 0.31 to 0.34 V at fast, so with X lowered the nMOS cascode at fast left saturation. The output resistance at fast then rose to 150 to 770 Ohm.

## Fix

- The cascode gate NC is now a diode of the cascodes' own length plus 150 kOhm of rppd carrying 1 uA. F1 and F2 sit at 0.19 to 0.20 V at every corner.
- The folding sinks are 16 um by 8 um, so they stay saturated with F at 0.19 V.
- The follower is 4 um by 2 um, which brings X at slow down to 0.66 to 0.75 V.

Output resistance of the regulator alone over 1 to 79 uA of dump current (scratch DC sweep, schematic):

| corner | before | after |
|---|---|---|
| tt | 7.2 to 1.8 Ohm | 8.4 to 2.1 Ohm |
| slow | 13.5 to 30.3 Ohm | 8.8 to 2.7 Ohm |
| fast | 19.2 to 4.1 Ohm | 17.5 to 3.1 Ohm |

The xtalk testbench now gives 0.79 mV at tt, 0.84 mV at slow and 1.27 mV at fast (schematic).
