# Benches that printed figures they had not made

Three benches of the first cut could print a figure that did not mean what its row says.

- The loop bench judged the bus against VG with `v(node)[0]` after `ac`, which is the response at the first frequency of the sweep, not the operating point. A case could then fail on a bus that sat at VG, and its group's margin was withheld. Each case now runs `op` before its AC sweep and reads the bus and VG from that plot, and the case fails if the operating point or the sweep produced no plot.
- The top bench printed `settle_lsb` whether or not the calibration had run. It now prints the figure only when CAL_DONE is high and CAL_ERR and BUSY are low, both before the host steps and when the last level is read. Otherwise it says why and exits with 1.
- The top bench drew its 10 uA from IREF from time zero, while VDD was still ramping from 0 V. The reference now ramps with the supply.

Every bench loaded OUTA and OUTB with a kit MIM capacitor, which follows the cap corner and becomes 9 pF at fast. The column line is a fixed 10 pF, so the loads are now plain capacitors.

A failed `meas` leaves its vector as it was, so the top and cal benches now set every measured vector to 1e30 first and stop with exit code 1 if one is still there. The cal bench also exits with 1 when a search does not finish cleanly.

At tt on the schematic the changes move no figure that a row reads. The loop bench (`signoff sim signoff/mistrim.toml loop --corner tt`) gave margins of 68.18, 56.71 and 64.63 degrees (high range, low range, regulator) before and after, with every bus within 0.02 mV of VG at its operating point. The cal bench with no mismatch (`signoff sim signoff/mistrim.toml cal --corner tt --samples 0`) gave 1.80 mV in the high range and 0.48 mV in the low range before and after. The top bench (`signoff sim signoff/mistrim.toml top --corner tt`, run before the comparator's input pair was split) gave a settling error of 0.047 LSB after a clean calibration.

At fast the same loop bench (`--corner fast`) now gives a high-range margin of 69.3 degrees, where the first cut withheld the figure, and the low-range margin falls from 51.4 to 50.6 degrees in the true 10 pF (low range, code 0). The regulator gives 65.0 degrees. Every bus sits within 0.49 mV of VG at its operating point.

## Comparator offset search

The offset search in the comparator bench took a decision below zero as a measure that had not run, because its marker value was -1. At fast_low_supply (ff, 1.08 V, 85 C) one low decision read -1.9 mV on DEC, an undershoot of a real low level, so the bench counted a search failure and exited with 1 (`make crossings`, run of the comparator bench at that crossing). The marker is now 1e30, as in the other benches, and only a measure still at the marker counts as a failure.
