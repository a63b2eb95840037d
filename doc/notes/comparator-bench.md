# Comparator bench hid the kickback imbalance

The first comparator bench drove VIN and VTGT through the same network, 1 kOhm from an ideal source with 10 pF at the pin. The strobe then kicked both sides alike, the two disturbances cancelled at the pair, and the offset search gave -0.03 mV at both common modes, one step of the bisection. In the calibration OUTA is held by its buffer's loop while VTGT recovers through 1 kOhm, so the two sides move differently and nothing cancels.

The bench now takes VIN from a real buffer and feedback network on the fixed 10 pF line, with the bus fed by a bench current and loaded by a plain R and C that stand for the ladder at the search's nominal code. VTGT keeps its 1 kOhm onto the comparator's own 10 pF. The bench prints the kick of each input and of their difference, and the bisection offsets now carry the imbalance.

| figure, tt, no mismatch | shared network | VIN from the buffer |
|---|---|---|
| kick of VTGT | 1.67 mV | 1.84 mV |
| kick of VIN | | 1.69 mV |
| kick of VIN - VTGT | | 0.92 mV |
| offset at 0.30 V | -0.03 mV | -0.16 mV |
| offset at 0.45 V | -0.03 mV | -0.09 mV |

Both columns come from `signoff sim benches/sweeps.toml comparator --corner tt --samples 0 -j 1` on the schematic, the first with the old bench and a single-finger input pair, the second with the new bench and the pair in two fingers. The new bench with the single-finger pair gave 0.93 mV of differential kick and the same offsets, so the change comes from the bench, not from the fingers. The systematic part stays small against the 1.5 mV allowed for kickback in the calibration budget.
