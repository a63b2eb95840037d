# Buffer, feedback network and VG regulator

These three blocks hold both ladder buses at VG and turn the output bus current into the column voltage. All figures below come from the schematic (kit devices, junction areas from the kit, estimated wire loads), from `benches/loop.sp` or from scratch testbenches kept outside the repository. Nothing has been extracted.

## Buffer

The buffer is a folded cascode stage followed by a class-A output. The pMOS pair (XM1, XM2) has its gates at VG, so the folded nodes F1 and F2 are held near 0.3 V by one-transistor boost amplifiers (XMR1, XMR2) that drive the gates of the nMOS cascodes. The load is a low-voltage pMOS cascode mirror. The output stage is a pMOS common-source device (XM6) with a 62 uA nMOS sink (XM5), so the sink current sets the falling slew. Miller compensation is 1.65 pF with 5.8 kOhm in series.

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

R_f (26.8 kOhm) and C_f (2.5 pF MIM) run from OUT to BUS. R_g is the 6.70 kOhm low-range resistor, paralleled by 9.13 kOhm and an nMOS switch at its ground end for the high range. An inverter inside the block drives the switch from RANGE, so RANGE low selects the high range. C_f was chosen for the low range at 8 pF of bus capacitance, where R_g C_bus is longest.

| corner | R_g high | R_g low | R_f | 1 + R_f/R_g (high) |
|---|---|---|---|---|
| tt | 3870 Ohm | 6701 Ohm | 26800 Ohm | 7.924 |
| slow | 4226 Ohm | 7315 Ohm | 29267 Ohm | 7.926 |
| fast | 3524 Ohm | 6096 Ohm | 24392 Ohm | 7.921 |

## VG regulator

IREFVG flows into a 24 kOhm rppd, which sets the reference. A folded cascode error amplifier compares VG with it, and a source follower shifts its output down to the gate of the sink (XMS), which takes every dump current into VSS. A 15 uA standing current into VG keeps the sink gm up when the dump current is small. Compensation is a 2.5 pF Miller capacitor from the amplifier output to VG, and a 2 pF MIM capacitor holds VG. The block draws about 34 uA at tt including IBIAS, not counting IREFVG.

The `vgref` subcircuit wraps `vgref_core`, whose separate sense input lets the loop testbench open the loop.

## Results

| figure | tt | slow | fast | testbench |
|---|---|---|---|---|
| pm_high_deg | 71.9 | 81.1 | 67.5 | loop |
| pm_low_deg | 51.4 | 55.7 | 47.2 | loop |
| pm_vg_deg | 56.8 | 58.8 | 56.4 | loop |
| buffer gain, high range | 90.9 to 103.2 dB | 102.1 to 109.1 dB | 69.6 to 79.6 dB | bufdc, scratch |
| buffer gain, low range | 97.8 to 101.0 dB | 108.1 to 109.1 dB | 73.5 to 76.2 dB | bufdc, scratch |
| bus minus VG, systematic | 9 to 18 uV | 6 to 9 uV | 85 to 209 uV | bufdc, scratch |
| VG output resistance, 1 to 79 uA dump | 7.2 to 1.8 Ohm | 13.5 to 30.3 Ohm | 19.2 to 4.1 Ohm | vgdc, scratch |
| VG minus reference | 0.11 mV | 1.7 mV | -1.4 mV | vgdc, scratch |
| full-scale step error after 1 us, rising | 0.06 mV | 0.0004 mV | 0.12 mV | settle, scratch |
| full-scale step error after 1 us, falling | 0.55 mV | 6.3 mV | 2.7 mV | settle, scratch |
| IBIAS pin voltage | 0.29 V | 0.36 V | 0.23 V | bufdc, scratch |
| buffer supply at code 0 and code 255 | 91 and 138 uA | 76 and 131 uA | 101 and 145 uA | bufdc, scratch |
| regulator supply | 34 uA | 30 uA | 38 uA | vgdc, scratch |

The loop crossover of the buffer is 0.8 MHz at code 0 and 2.0 to 3.3 MHz at code 255 (tt). The regulator crosses at 0.84 MHz with 2 uA of dump current and 1.26 MHz with 70 uA.

The input offset sigma is 0.19 mV at tt over 100 mismatch samples (offset scratch testbench). Supply currents include the 5 uA of IBIAS, and the buffer figure includes the current it drives into the feedback network. The gain is taken from the bus error over a DC sweep of the bus current, over outputs of 0.15 to 0.95 V. The step testbench drives the ladder current and the dump current with ideal switched sources, at the range trim's reset value, with 8 pF on the bus and 3 kOhm from the bus to VG at code 0. At mid-scale trim the tt step gives 0.05 mV rising and 0.76 mV falling.

The loop testbench uses a stand-in for the ladder: a kit pMOS mirror drives the full-scale current into the bus through 2 kOhm, the bus has 2 or 8 pF of MIM, and at code 0 it has 3 kOhm of rppd to VG. The real ladder, mirror and drivers are not in it yet.

## Open items

- The offset sigma is about twice the 0.1 mV aimed for. The pair, the folding sinks, the mirror and the boost amplifiers each give 50 to 96 uV.
- At the fast corner the gain falls to 70 to 80 dB and the systematic bus error rises to 0.2 mV, because the pMOS cascode on the output side runs out of headroom with X near 0.9 V.
- The falling full-scale step misses 1.5 mV at the slow and fast corners. The loop crossover at code 0 is only 0.7 to 0.8 MHz, and VG recovers from the dump step with a similar time constant.
- pm_low_deg is 47 degrees at the fast corner (low range, 8 pF, code 255).
- The regulator output resistance passes 13 Ohm at the slow corner, where the error amplifier output runs near the top of its range, and below 10 uA of dump current at the fast corner.
- Each buffer draws 91 to 138 uA at tt and the regulator 34 uA, against 80 and 20 uA planned.
