# Crossings of the supply and temperature ranges

CI judges MISTRIM at three corners, each of which ties the process to one end of the supply and temperature ranges. The specification allows 1.08 to 1.32 V and -20 to 85 C in any combination, so we ran each block's shortest bench once more at the crossings below, outside CI. Every figure comes from the schematic. The runs were made at commits 084e600 to b04121d of this branch, which differ only in the benches and the Makefile, so the cells are those of 084e600 (ladder gates on the replica-biased VGL with leakage twins, the lighter buffer). The feedback capacitor of fbnet may still be resized, and the runs must then be made again.

| crossing | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| fast_low_supply | ff | 1.08 V | 85 C | bcs |
| fast_low_supply_wcs | ff | 1.08 V | 85 C | wcs |
| typical_low_supply | tt | 1.08 V | 27 C | typical |
| slow_high_supply | ss | 1.32 V | -20 C | bcs |

The corners are defined in `benches/crossings.toml`, which includes the locked limits, so `signoff sim` judges the rows whose figures a bench prints. HBTs are not used, so their corner follows the passives. `make crossings` runs every bench below one at a time and leaves each run's log and deck in `build/crossings/BENCH.CROSSING/`. We ran the same commands two at a time. The first loop run at slow_high_supply ran out of its 10 minutes after 15 of its 16 cases while the machine was shared, so the loop bench now has 20 minutes and that run was made again.

## Benches

- `loop` covers the buffers in both ranges and both channels, fbnet and the VG regulator, with the mirror, drivers and ladder at their operating points.
- `step` covers the ladder, drivers, mirror and buffer A in a full-scale step, untrimmed.
- `comparator` covers the comparator, with VIN behind a real buffer and feedback network.
- `cal` at typical_low_supply, with no mismatch, gives the calibrated trim of each range.
- `step_calibrated` is the step bench with the trim of each range taken from the run (`--at trim_high=N --at trim_low=M`).
- `headroom` puts buffer A at codes 0, 64, 128, 192 and 250 to 255 (8-bit mode, high range) at the trim given by `--at trim=N`. It prints OUTA, its distance to VDD at code 255, the buffer's own DC gain at codes 0, 128 and 255 (OUTA over the input difference, with an AC current injected into bus A at 1 Hz), and the error of each of the top five steps against the mean LSB of codes 64 to 192.

The controller is RTL with no corner, so it has no run here. The `dnl`, `xtalk` and `idd` benches were not run at the crossings.

## Results

Limits marked "row" are locked rows of the specification. The others come from the plan's budgets or the comparator's own note and are marked as such. Every value is schematic.

| crossing | bench | figure | value | limit | status | run |
|---|---|---|---|---|---|---|
| fast_low_supply | loop | pm_high_deg | 75.9 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner fast_low_supply -j 1` |
| fast_low_supply | loop | pm_low_deg | 70.2 | 50 min, row | met | same run |
| fast_low_supply | loop | pm_vg_deg | 65.8 | 50 min, row | met | same run |
| fast_low_supply | step | settle_high_mv (rise, fall) | 1.235 (0.921, 1.235) | 1.5 max, row | met | `signoff sim benches/crossings.toml step --corner fast_low_supply -j 1` |
| fast_low_supply | step | settle_low_mv | 0.031 | 0.4 max, stretch row | met | same run |
| fast_low_supply | step | high_code0_v, high_code255_v | 0.114, 0.826 | | printed | same run |
| fast_low_supply | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner fast_low_supply -j 1` |
| fast_low_supply | comparator | delay_ns | 71.4 | 100, comparator note | met | same run |
| fast_low_supply | comparator | kick_mv | 1.27 | | printed | same run |
| fast_low_supply | comparator | offset_low_mv, offset_high_mv | -0.78, -0.72 | 1.5, kickback in the calibration budget | met | same run |
| fast_low_supply_wcs | loop | pm_high_deg | 87.6 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner fast_low_supply_wcs -j 1` |
| fast_low_supply_wcs | loop | pm_low_deg | 85.8 | 50 min, row | met | same run |
| fast_low_supply_wcs | loop | pm_vg_deg | 69.0 | 50 min, row | met | same run |
| fast_low_supply_wcs | step | settle_high_mv (rise, fall) | 4.11 (1.471, 4.107) | 1.5 max, row | **missed** | `signoff sim benches/crossings.toml step --corner fast_low_supply_wcs -j 1` |
| fast_low_supply_wcs | step | settle_low_mv | 0.078 | 0.4 max, stretch row | met | same run |
| fast_low_supply_wcs | step | high_code0_v, high_code255_v | 0.142, 1.011 | | printed | same run |
| fast_low_supply_wcs | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner fast_low_supply_wcs -j 1` |
| fast_low_supply_wcs | comparator | delay_ns | 72.1 | 100, comparator note | met | same run |
| fast_low_supply_wcs | comparator | kick_mv | 1.28 | | printed | same run |
| fast_low_supply_wcs | comparator | offset_low_mv, offset_high_mv | -0.84, -0.72 | 1.5, kickback in the calibration budget | met | same run |
| fast_low_supply_wcs | headroom, trim 4 | headroom_v (code255_v) | 0.069 (1.011) | | printed | `signoff sim benches/crossings.toml headroom --corner fast_low_supply_wcs --at trim=4 -j 1` |
| fast_low_supply_wcs | headroom, trim 4 | gain_code255_db | 63.8 | 80, plan budget | **missed** | same run |
| fast_low_supply_wcs | headroom, trim 4 | gain_code0_db, gain_code128_db | 61.2, 74.8 | 80, plan budget | **missed** | same run |
| fast_low_supply_wcs | headroom, trim 4 | top_step_error_lsb | 0.045 | | printed | same run |
| typical_low_supply | loop | pm_high_deg | 84.1 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner typical_low_supply -j 1` |
| typical_low_supply | loop | pm_low_deg | 82.5 | 50 min, row | met | same run |
| typical_low_supply | loop | pm_vg_deg | 67.9 | 50 min, row | met | same run |
| typical_low_supply | step | settle_high_mv (rise, fall) | 2.58 (1.481, 2.579) | 1.5 max, row | **missed** | `signoff sim benches/crossings.toml step --corner typical_low_supply -j 1` |
| typical_low_supply | step | settle_low_mv | 0.048 | 0.4 max, stretch row | met | same run |
| typical_low_supply | step | high_code0_v, high_code255_v | 0.128, 0.867 | | printed | same run |
| typical_low_supply | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner typical_low_supply -j 1` |
| typical_low_supply | comparator | delay_ns | 66.0 | 100, comparator note | met | same run |
| typical_low_supply | comparator | kick_mv | 1.11 | | printed | same run |
| typical_low_supply | comparator | offset_low_mv, offset_high_mv | -0.66, -0.47 | 1.5, kickback in the calibration budget | met | same run |
| typical_low_supply | cal | trim_high, code_high | 13, 48 | | printed | `signoff sim benches/crossings.toml cal --corner typical_low_supply --samples 0 -j 1` |
| typical_low_supply | cal | trim_low, code_low | 12, 65 | | printed | same run |
| typical_low_supply | cal | error_high_mv, error_low_mv | 2.65, 0.92 | 8 max, row | met | same run |
| typical_low_supply | step_calibrated, trims 13 and 12 | high_headroom_v (high_code255_v) | 0.115 (0.965) | 0.1 min, R14 | met | `signoff sim benches/crossings.toml step_calibrated --corner typical_low_supply --at trim_high=13 --at trim_low=12 -j 1` |
| typical_low_supply | step_calibrated, trims 13 and 12 | settle_high_mv (rise, fall) | 2.92 (1.743, 2.918) | 1.5 max, row | **missed** | same run |
| typical_low_supply | step_calibrated, trims 13 and 12 | settle_low_mv | 0.054 | 0.4 max, stretch row | met | same run |
| typical_low_supply | headroom, trim 13 | gain_code0_db, gain_code128_db, gain_code255_db | 85.7, 98.9, 90.2 | 80, plan budget | met | `signoff sim benches/crossings.toml headroom --corner typical_low_supply --at trim=13 -j 1` |
| typical_low_supply | headroom, trim 13 | top_step_error_lsb | 0.069 | | printed | same run |
| slow_high_supply | loop | pm_high_deg | 80.4 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner slow_high_supply -j 1` |
| slow_high_supply | loop | pm_low_deg | 78.0 | 50 min, row | met | same run |
| slow_high_supply | loop | pm_vg_deg | 66.0 | 50 min, row | met | same run |
| slow_high_supply | step | settle_high_mv (rise, fall) | 0.933 (0.753, 0.933) | 1.5 max, row | met | `signoff sim benches/crossings.toml step --corner slow_high_supply -j 1` |
| slow_high_supply | step | settle_low_mv | 0.033 | 0.4 max, stretch row | met | same run |
| slow_high_supply | step | high_code0_v, high_code255_v | 0.110, 0.744 | | printed | same run |
| slow_high_supply | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner slow_high_supply -j 1` |
| slow_high_supply | comparator | delay_ns | 37.8 | 100, comparator note | met | same run |
| slow_high_supply | comparator | kick_mv | 1.78 | | printed | same run |
| slow_high_supply | comparator | offset_low_mv, offset_high_mv | -0.47, -0.47 | 1.5, kickback in the calibration budget | met | same run |

The comparator's offsets come with no mismatch, so they hold the kickback imbalance between OUTA and VTGT and little else, and we judge them against the calibration budget's 1.5 mV for kickback. Its search_failures was 0 in every run. Each step run's settled levels held within 0.02 mV, so every settling figure was printed.

## Full-scale step

The high-range step misses its 1.5 mV at typical_low_supply and fast_low_supply_wcs, on the falling edge (255 to 0) in each case. The rising edge stays within 1.5 mV there, except after calibration at typical_low_supply (1.74 mV). The miss is not confined to the crossings. The same bench at the CI corners, on the same cells, misses at tt and slow as well:

| corner | code 255 | under VDD | rising | falling | run |
|---|---|---|---|---|---|
| tt | 0.866 V | 0.334 V | 1.41 mV | 2.40 mV | `signoff sim benches/crossings.toml step --corner tt -j 1` |
| slow | 0.912 V | 0.168 V | 1.01 mV | 2.31 mV | `signoff sim benches/crossings.toml step --corner slow -j 1` |
| fast | 0.823 V | 0.497 V | 0.80 mV | 1.30 mV | `signoff sim benches/crossings.toml step --corner fast -j 1` |

The buffer note (`doc/notes/buffer-supply-current.md`) gave 0.47 mV at tt and 0.02 mV at slow on the falling edge after the lighter buffer, before the new ladder bias and the VG star wiring were merged, so the miss probably came in with that merge. We did not run the earlier commits to confirm it. Headroom at code 255 does not explain it, because tt at 1.2 V misses with 0.33 V to spare. We did not look for the cause, and no cell was changed. The late return of X after slewing (buffer note) and the VG dip on a falling step (`doc/notes/fast-falling-step.md`) are the first places to look.

## Code 255 at the fast, hot, low-supply crossing (R2)

At ff, 1.08 V, 85 C with rppd at wcs the untrimmed range runs from 0.142 V to 1.011 V, which leaves 69 mV between code 255 and VDD. The architecture places the reset trim so that untrimmed code 255 stays 0.1 V under VDD at the slow corner, and this crossing is not held to that. Buffer A keeps 63.8 dB of DC gain at code 255, against 74.8 dB at code 128 and 61.2 dB at code 0, so the plan's 80 dB is missed at all three codes here. At typical_low_supply the same bench gives 85.7 to 98.9 dB. The loop bench at this crossing shows the same fall at code 255, with 45.8 dB of loop gain against 53.7 dB at code 128, and the crossover drops to 0.56 MHz.

The top five steps still lie within 0.045 LSB of the mean LSB of codes 64 to 192, so the loss of 0.3 to 1.2 LSB over codes 251 to 255 that R2 predicted for the first plan does not appear. The share of the gain shortfall in the DNL at this crossing is not measured, because the dnl bench was not run here.

## Calibrated headroom at 1.08 V (R14)

At typical_low_supply the calibration (no mismatch) set trim 13 in the high range and 12 in the low range, and put code 255 at 0.965 V, 0.115 V under VDD. R14 is met there with 15 mV to spare. Mismatch moves the pre-calibration error and with it the trim, so a seed that needs a higher trim comes closer to VDD. No seed was run. Calibrated headroom at the fast crossings was not run either. At fast_low_supply the untrimmed code 0 and code 255 (0.114 V and 0.826 V) put code 48 near 0.25 V by interpolation, and the trim can raise the range by at most 71/60, so the trim will probably end at its top code there and leave code 255 close to 0.1 V under VDD. That case needs a run.

## Open

- settle_high misses at typical_low_supply (2.58 mV, 2.92 mV after calibration) and at fast_low_supply_wcs (4.11 mV), and at the CI corners tt (2.40 mV) and slow (2.31 mV) on the same cells. The cause is not known.
- Buffer A's DC gain at fast_low_supply_wcs is 61 to 75 dB, under the plan's 80 dB, and the dnl bench has not been run at that crossing.
- Calibrated headroom at the fast crossings and with mismatch, and the dnl, xtalk and idd benches at the crossings, were not run.
