# Switch rail loop

The switch rail VSW is a flipped voltage follower: the clamp pMOS XCLP (gate on VGL, source on VSW) feeds 400 kOhm of rhigh at VX, and VX drives the gate of the pass pMOS XPAS from VDD. A rise of VSW raises the clamp current and VX, which turns the pass device down, so the loop is negative. Its poles are at VX (400 kOhm with the pass gate) and at VSW (5 pF with the switch gates behind the drivers).

## Loop break

The cell had no point where a probe could go, so the clamp drain and the pass gate are now joined by their wire, RWVX (10.3 Ohm, a Metal2 estimate). The swrail_loop bench uses Tian's double injection across that wire, with nothing added inside the cell. A current across the wire is the same as a voltage source in series with it, and a current into the pass gate is the current injection, so two AC runs from one operating point give the loop gain. We checked the formula against a two-pole loop of controlled sources with a 10 Ohm wire, where it gave the analytic gain and phase to the printed digits.

The load is the whole IP on transistors, so the ladder's switches, the dummies, the twins and the drivers' last stage hang on VSW with their own gate current. The bench runs 8-bit mode at codes 0 and 255 and dual mode at code 0.

## Results

At fast the loop is closed, with 151 mV of headroom under VDD and 3.5 uA in the clamp. At tt and slow VGL plus the clamp's VSG is above VDD, VSW sits at VDD and the pass device is a closed switch in triode. At tt it carries the clamp's 1 uA with 1.8 mV across it, and its transconductance is so low that the loop gain stays at or below -28 dB at every frequency. At slow the clamp is off (0.6 nA) and the loop gain stays below -104 dB. Neither can oscillate, and there is no crossover to give a margin. At fast the three codes differ by under 0.4 degrees.

| corner | VSW | loop gain at 1 kHz | largest loop gain | crossover | phase margin |
|---|---|---|---|---|---|
| tt | 1.198 V | -28.1 dB | -28.1 dB | none | none, loop open |
| slow | 1.080 V | -150.7 dB | -103.9 dB | none | none, loop open |
| fast | 1.168 V | 23.4 dB | 23.4 dB | 10.6 MHz | 64.1 deg |
| slow at 1.32 V | 1.310 V | 4.6 dB | | 3.2 MHz | 99.7 deg |

The figures come from the swrail_loop bench at each corner, schematic. The last row was run with `--at vdd=1.32` to see the loop just after it closes. The margin is above 55 degrees wherever the loop is closed, so the cell was not changed beyond the wire. With the wire in place, and the mirror's start-up diode, the dnl bench at fast without mismatch gave the same largest DNL as before (0.163 LSB at code 15), and the step bench at tt the same errors (0.434 mV high range, 0.056 mV low range), both schematic.

## Droop after a full-scale step

The same bench steps every bit from 0 to 255 and back. The drivers take the switch-gate charge from VSW, and VSW falls by 36 to 57 mV. The edges also kick VGL, which returns over about 0.5 us on the ladder's own time constant. Where the loop is closed VSW follows VGL, so the bench reads the recovery on VSW - VGL, the clamp's own error. Where it is open VSW is tied to VDD, and the recovery is read on VSW.

| corner | droop, worst edge | back within 2 mV, worst edge | read on |
|---|---|---|---|
| tt | 47.9 mV | 30 ns | VSW |
| slow | 35.9 mV | 22 ns | VSW |
| fast | 57.3 mV | 79 ns | VSW - VGL |

At fast, after the falling code, VGL is kicked up by 20 mV and VSW overshoots by 32 mV, 12 mV of it the clamp's own error. Once the pass device has shut, only the clamp's 3.5 uA can pull the rail down (scratch transient of the bench at fast, schematic).

## With the drawn ladder

With the drawn ladder extracted (capacitance only) in place of the schematic one, the same bench at fast gave 66.3 degrees at 9.7 MHz, a droop of 150 mV and a recovery of 121 ns (swrail_loop bench, fast, no mismatch, extracted ladder). The droop row is a stretch row with a 100 mV bound, so it is missed at fast and gates nothing. The drawn VSW net carries 331 fF of wiring, two thirds of it coupling, much of it to the switch gate lines, which swing the full rail at the code edge. We have not yet looked at shielding VSW from the gate lines or adding capacitance to the rail. The dnl, step and crosstalk rows at fast hold with the drawn ladder.
