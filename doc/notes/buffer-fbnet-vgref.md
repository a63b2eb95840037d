# Buffer, feedback network and VG regulator

These three blocks hold both ladder buses at VG and turn the output bus current into the column voltage. All figures below come from the schematic (kit devices, junction areas from the kit, estimated wire loads), from the loop, step and xtalk testbenches or from scratch testbenches kept outside the repository. Nothing has been extracted.

## Buffer

The buffer is a folded cascode stage followed by a class-A output. The pMOS pair (XM1, XM2) has its gates at VG, so the folded nodes F1 and F2 are held near 0.3 V by one-transistor boost amplifiers (XMR1, XMR2) that drive the gates of the nMOS cascodes. The load is a low-voltage pMOS cascode mirror. The output stage is a pMOS common-source device (XM6) with an nMOS sink (XM5) of about 31 uA, so the sink current sets the falling slew. Miller compensation is 1.65 pF with 21 kOhm in series. The sink was 62 uA and the resistor 5.8 kOhm until the supply-current fix (buffer-supply-current.md), and the figures below predate it.

The buffer takes its bias from the 5 uA pushed into IBIAS, sunk in the nMOS diode XMB1. IBIAS sits at 0.23 to 0.36 V over the corners. The other bias lines (PB, NS, PC) are made inside the block.

| device | current at tt, OUT at 0.95 V |
|---|---|
| IBIAS diode (XMB1) | 5.0 uA |
| pMOS reference (XMB3) | 2.4 uA |
| each input device | 9.2 uA |
| each cascode branch | 5.1 uA |
| output sink (XM5) | 62 uA |
| output pMOS (XM6) | 93 uA, the sink current plus 31 uA into the feedback network |

The input pair is 640 um2 per device, not the 1000 um2 first planned. Each device puts about 4 pF on its bus, and a larger pair lowers the loop crossover at code 0, which already limits the falling step.

## Feedback network

R_f (26.8 kOhm) and C_f (2.5 pF MIM) run from OUT to BUS. R_g is the 6.70 kOhm low-range resistor, paralleled by 9.13 kOhm and an nMOS switch at its ground end for the high range. An inverter inside the block drives the switch from RANGE, so RANGE low selects the high range. C_f was first chosen for the low range at 8 pF of bus capacitance, where R_g C_bus is longest. With the second ladder it is 3.0 pF (note on the settling tail from the leakage twins).

| corner | R_g high | R_g low | R_f | 1 + R_f/R_g (high) |
|---|---|---|---|---|
| tt | 3870 Ohm | 6701 Ohm | 26800 Ohm | 7.924 |
| slow | 4226 Ohm | 7315 Ohm | 29267 Ohm | 7.926 |
| fast | 3524 Ohm | 6096 Ohm | 24392 Ohm | 7.921 |

## VG regulator

IREFVG flows into a 24 kOhm rppd, which sets the reference. A folded cascode error amplifier compares VG with it, and a source follower shifts its output down to the gate of the sink (XMS), which takes every dump current into VSS. A 15 uA standing current into VG keeps the sink gm up when the dump current is small. Compensation is a 2.0 pF Miller capacitor from the amplifier output to VG, and a 2 pF MIM capacitor holds VG. The block draws about 34 uA at tt including IBIAS, not counting IREFVG.

The amplifier output X must stay between the folded node plus one saturation voltage and the pMOS cascode's source less one. The cascode gate NC is therefore a diode of the cascodes' own length plus 150 kOhm of rppd carrying 1 uA, which holds F1 and F2 at 0.19 to 0.20 V at every corner, and the follower (4 um by 2 um) puts X at 0.33 to 0.44 V at fast and 0.66 to 0.75 V at slow. The reasons are in xtalk-slow.md.

The `vgref` subcircuit wraps `vgref_core`, whose separate sense input lets the loop testbench open the loop.

## Results

| figure | tt | slow | fast | testbench |
|---|---|---|---|---|
| pm_high_deg | 68.2 | 73.4 | not printed, code 0 not closed | loop |
| pm_low_deg | 56.7 | 63.1 | 51.4, not printed | loop |
| pm_vg_deg | 64.6 | 65.9 | 65.1, not printed | loop |
| buffer gain, high range | 90.9 to 103.2 dB | 102.1 to 109.1 dB | 69.6 to 79.6 dB | bufdc, scratch |
| buffer gain, low range | 97.8 to 101.0 dB | 108.1 to 109.1 dB | 73.5 to 76.2 dB | bufdc, scratch |
| bus minus VG, systematic | 9 to 18 uV | 6 to 9 uV | 85 to 209 uV | bufdc, scratch |
| VG output resistance, 1 to 79 uA dump | 8.4 to 2.1 Ohm | 8.8 to 2.7 Ohm | 17.5 to 3.1 Ohm | vgdc, scratch |
| VG minus reference, 1 uA dump | -0.22 mV | 0.77 mV | -1.46 mV | vgdc, scratch |
| crosstalk shift | 0.79 mV | 0.84 mV | 1.27 mV | xtalk |
| full-scale step error after 1 us, rising | 0.075 mV | 0.386 mV | 0.062 mV | step |
| full-scale step error after 1 us, falling | 0.209 mV | 0.091 mV | 0.206 mV | step |
| IBIAS pin voltage | 0.29 V | 0.36 V | 0.23 V | bufdc, scratch |
| buffer supply at code 0 and code 255 | 91 and 138 uA | 76 and 131 uA | 101 and 145 uA | bufdc, scratch |
| regulator supply | 34 uA | 30 uA | 38 uA | vgdc, scratch |

The loop crossover of the buffer is 1.3 MHz at code 0 and 2.0 to 3.3 MHz at code 255 (tt). The regulator crosses at about 1.46 MHz in the loop testbench at tt.

The input offset sigma is 0.19 mV at tt over 100 mismatch samples (offset scratch testbench). Supply currents include the 5 uA of IBIAS, and the buffer figure includes the current it drives into the feedback network. The gain is taken from the bus error over a DC sweep of the bus current, over outputs of 0.15 to 0.95 V. The step and crosstalk figures come from the whole-circuit testbenches at the range trim's reset value.

The loop testbench wires the real mirror, ladder, drivers, buffers and regulator as in the top level, with the probe after each buffer and at the regulator's sense input. At fast it prints no phase margin row, because case 1 (channel A, high range, code 0) has only 22 dB of loop gain and counts as not closed. The fast figures above are the lowest margins of the other cases in its log.

## Open items

- The offset sigma is about twice the 0.1 mV aimed for. The pair, the folding sinks, the mirror and the boost amplifiers each give 50 to 96 uV.
- At the fast corner the gain falls to 70 to 80 dB and the systematic bus error rises to 0.2 mV, because the pMOS cascode on the output side runs out of headroom with X near 0.9 V.
- At fast, code 0 sits at 0.052 V, where buffer A's output sink is in triode and X rises to within 0.04 V of the pMOS cascode's source. The loop gain at code 0 falls to 22 dB and the loop testbench reports that case as not closed. The falling step still settles (fast-falling-step.md).
- The lowest low-range margin is 51.4 degrees at the fast corner (channel A, code 0).
- The regulator output resistance passes 13 Ohm below about 5 uA of dump current at the fast corner.
- Each buffer draws 91 to 138 uA at tt and the regulator 34 uA, against 80 and 20 uA planned.
