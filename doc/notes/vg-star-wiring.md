# Crosstalk with the victim at code 0 and the VG wire

The xtalk testbench held the victim at code 8, and the schematic had VG as one ideal node. Both hid part of the crosstalk. The dump current of the victim's own ladder sets where the regulator works, and at code 0 that current is smallest. The aggressor's 0 to 15 step then moves the total dump current over 1 to 31 uA, where the regulator's output resistance is highest (xtalk-slow.md). A shared piece of wire between the sink and the buffer inputs adds its drop, times 1 + R_f/R_g, at the victim's output.

## Testbench

The testbench now walks both channels through (0,0) (15,0) (15,15) (0,15) (0,0) (0,15) (15,15) (15,0) (0,0), so each channel steps 0 to 15 and back with the victim at code 0 and at code 15. The column lines are fixed 10 pF capacitors. On the old wiring the worst shift rose from 0.79 to 1.09 mV at tt, from 0.84 to 1.11 mV at slow and from 1.27 to 1.83 mV at fast, always with the victim at code 0 (xtalk testbench, schematic).

## Wiring

VG is now a star. The dump bus, the sink wire from the regulator and one tap for each buffer's INP meet at one point, and the regulator's SENSE input is fed from the two taps through two equal wires. The taps carry only gate current, so the drop on the dump and sink wires stays inside the regulator's loop. Each wire has an estimated resistance in cells/mistrim.spice, because the extraction gives capacitance only:

| wire | metal | length | width | resistance |
|---|---|---|---|---|
| dump bus | Metal3 | 160 um | 8 um | 2.06 Ohm |
| sink | Metal3 | 100 um | 4 um | 2.58 Ohm |
| tap A, tap B | Metal2 | 150 um | 1 um | 15.5 Ohm each |
| sense from each tap | Metal2 | 200 um | 0.5 um | 41.2 Ohm each |

The sheet resistance is 0.103 Ohm/sq, the high end of the kit's Metal2 to Metal5 figures in its Magic extraction deck (0.088 Ohm/sq typical).

To see what the sensing point is worth, the same wires were also run with SENSE tied to the regulator's own output (a scratch copy of the top level, not kept). The sink wire is then shared by the dump current and both taps.

Worst shift in mV, xtalk testbench, schematic:

| corner | no wire resistance | wires, sensed at the regulator | star, sensed at the taps |
|---|---|---|---|
| tt | 1.09 | 1.55 | 0.98 |
| slow | 1.11 | 1.54 | 1.00 |
| fast | 1.83 | 2.37 | 1.75 |

With the victim at code 15 the star gives 0.65, 0.72 and 1.01 mV. The regulator's phase margin is 64.6 degrees at tt, 65.9 at slow and 65.0 at fast with the star (loop testbench, schematic), against 64.6 degrees at tt before.

The dump wire still sits between the ladder's dump legs and VG. In 8-bit mode its code-dependent drop is at most about 30 uA times 2.06 Ohm, or 62 uV, which by hand is under 0.03 LSB of DNL at a V_L of 0.17 V. The dnl testbench has not been run on the new wiring.
