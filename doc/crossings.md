# Crossings of the supply and temperature ranges

CI judges MISTRIM at three corners, each of which ties the process to one end of the supply and temperature ranges. The specification allows 1.08 to 1.32 V and -20 to 85 C in any combination, so each block's shortest bench runs once more at the crossings below, outside CI, the host steps after calibration run over 20 mismatch seeds at every corner with a 1.08 V supply, and a calibration at -20 C is followed by host steps at 85 C with its trim held.

Every figure here was made on the cells and benches of commit f864497, with the drawn ladder extracted with capacitance only and every other block as a schematic. The runs of `make crossings` have no mismatch. The calibrated-step runs have the kit's mismatch over 20 seeds: those at fast_low_supply are the row `settle_calibrated` of the clean-clone CI run of commit f864497, and the others are the runs of `make calibrated-steps` on the same commit. The held-trim runs are those of `make held-trim`, without mismatch and over 20 seeds.

| crossing | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| fast_low_supply | ff | 1.08 V | 85 C | bcs |
| fast_low_supply_wcs | ff | 1.08 V | 85 C | wcs |
| typical_low_supply | tt | 1.08 V | 27 C | typical |
| slow_high_supply | ss | 1.32 V | -20 C | bcs |
| fast_cold_low_supply (held_trim only) | ff | 1.08 V | -20 C | bcs |

The corners are defined in `benches/crossings.toml`, which includes the locked limits, so `signoff sim` judges the rows whose figures a bench prints. HBTs are not used, so their corner follows the passives. `make crossings` runs every bench below one at a time and leaves each run's log and deck in `build/crossings/NAME/`, where NAME is the bench and the crossing; the runs here were the same commands, eight at a time, each with its own `--out`. `make calibrated-steps` runs the `cal_step` bench at fast_low_supply_wcs, typical_low_supply and slow into `build/calibrated_steps/`, and `make held-trim` the `held_trim` bench at slow and fast_cold_low_supply into `build/held_trim/`; the runs here were the same commands, several at a time.

## Benches

- `loop` covers the buffers in both ranges and both channels, fbnet and the VG regulator, with the mirror, drivers and ladder at their operating points.
- `step` covers the ladder, drivers, mirror and buffer A in a full-scale step at the reset trim, in both ranges.
- `comparator` covers the comparator, with VIN behind a real buffer and feedback network.
- `dnl` and `xtalk` are the CI benches of the DNL and crosstalk rows, run at the two extreme crossings with no mismatch; `xtalk` runs both channels in the high range and then both in the low range.
- `cal` gives the calibrated trim of each range (`--samples 0`), at each corner with a 1.08 V supply, the slow corner among them.
- `step_calibrated` is the step bench at the trims of that cal run, and prints the distance from code 255 to VDD.
- `headroom` puts buffer A at codes 0, 64, 128, 192 and 250 to 255 (8-bit mode, high range) at the trim given by `--at trim=N`. It prints the distance from code 255 to VDD, the buffer's own DC gain at codes 0, 128 and 255, and the error of each of the top five steps against the mean LSB of codes 64 to 192.
- `cal_step` runs the high-range search with the controller through d_cosim and then host codes 0, 255, 0 and 255, each held 4 us, and gives the worst error 1 us after a step to or from code 255 in LSB of the calibrated range.
- `held_trim` runs `cal_step` at the corner's temperature and then, on the same netlist and seed with the trim that the search left held on the trim pins, host codes 0, 255, 0, 255 and 240 at the other end of the temperature range. It gives the worst error 1 us after a step to or from code 255 in LSB of the range from codes 0 and 240.

## Results

Limits marked "row" are locked rows of the specification or rows of the project's own configurations. The others come from the plan's budgets, the comparator's own note or a design-review finding.

**Loop, step, dnl and xtalk** (reset trim, no mismatch)

| crossing | pm high, low, VG (row: 50 deg) | step rise, fall at 1 us (row: 1.5 mV) | low-range step rise, fall (stretch: 0.4 mV) | high range code 0, code 255 | low range code 0, code 255 | dnl, inl (row: 0.8 LSB) | crosstalk high, low (row: 3 mV) |
|---|---|---|---|---|---|---|---|
| fast_low_supply | 69.2, 57.5, 56.1 | 0.08, 0.57 mV | 0.008, 0.015 mV | 0.117, 0.792 V | 0.313, 0.518 V | | |
| fast_low_supply_wcs | 81.7, 73.4, 63.4 | 0.06, 0.85 mV | 0.006, 0.015 mV | 0.143, 0.968 V | 0.383, 0.633 V | 0.257, 0.272 LSB | 0.60, 0.44 mV |
| typical_low_supply | 79.3, 71.5, 62.1 | 0.09, 0.11 mV | 0.015, 0.020 mV | 0.128, 0.868 V | 0.342, 0.566 V | | |
| slow_high_supply | 75.6, 67.1, 59.6 | 0.12, 0.18 mV | 0.013, 0.016 mV | 0.112, 0.773 V | 0.305, 0.505 V | 0.089, 0.206 LSB | 0.12, 0.08 mV |

The dnl runs have no step backwards, give a buffer share of 0.35 LSB at fast_low_supply_wcs and 0.010 LSB at slow_high_supply, and every output held within 0.09 mV over its last microsecond.

**Comparator**

| crossing | decision errors | delay (note: 100 ns) | kick | offset at 0.30 V, 0.45 V (budget: 1.5 mV) |
|---|---|---|---|---|
| fast_low_supply | 0 | 60.4 ns | 1.28 mV | -0.78, -0.53 mV |
| fast_low_supply_wcs | 0 | 62.2 ns | 1.28 mV | -0.84, -0.59 mV |
| typical_low_supply | 0 | 54.4 ns | 1.06 mV | -0.53, -0.28 mV |
| slow_high_supply | 0 | 36.4 ns | 1.54 mV | -0.41, -0.09 mV |

The offsets come with no mismatch, so they hold the kickback imbalance between OUTA and VTGT and little else.

**Calibration and the calibrated step** (no mismatch)

| corner | trim, code high | trim, code low | error high, low (row: 8 mV) | error before, high and low | high range code 0, code 255 | code 255 under VDD (R14: 0.1 V) | step rise, fall (row: 1.5 mV) |
|---|---|---|---|---|---|---|---|
| slow | 12, 47 | 12, 65 | 2.55, 0.53 mV | 9.5, 16.4 mV | 0.144, 0.977 V | 0.104 V | 0.44, 0.41 mV |
| fast_low_supply | 22, 49 | 23, 67 | 1.14, 0.46 mV | 55.8, 85.0 mV | 0.142, 0.956 V | 0.124 V | 0.11, 0.14 mV |
| fast_low_supply_wcs | 9, 49 | 10, 67 | 3.47, 0.65 mV | 1.3, 3.6 mV | 0.140, 0.952 V | 0.129 V | 0.05, 0.84 mV |
| typical_low_supply | 16, 49 | 17, 67 | 1.84, 0.25 mV | 33.0, 51.1 mV | 0.141, 0.957 V | 0.123 V | 0.14, 0.07 mV |

After calibration the low range's code 0 sits at 0.384 to 0.385 V and its code 255 at 0.634 to 0.637 V at these corners (rows `cal_code0_low` and `cal_code255_low`: 0.39 V at most and 0.61 V at least).

**Buffer A's DC gain** (headroom bench; plan budget 80 dB)

| corner | trim | gain at codes 0, 128, 255 | code 255 under VDD | top five steps, worst error |
|---|---|---|---|---|
| fast_low_supply_wcs | 10 (reset) | 56.6, 69.9, 65.8 dB | 0.112 V | 0.025 LSB |
| slow | 12 | 106.0, 110.7, 103.3 dB | 0.104 V | 0.084 LSB |
| fast_low_supply | 22 | 55.8, 69.7, 68.3 dB | 0.124 V | 0.006 LSB |
| fast_low_supply_wcs | 9 | 56.3, 69.7, 68.4 dB | 0.129 V | 0.030 LSB |
| typical_low_supply | 16 | 87.1, 100.6, 98.8 dB | 0.123 V | 0.066 LSB |

**Host steps after calibration** (`cal_step`, 20 mismatch seeds, 8-bit high range)

| corner | trims reached | code 255, lowest to highest | least headroom under VDD | worst error 1 us after a step to or from code 255 (row: 0.5 LSB) | largest drift over the last microsecond (row: 0.1 LSB) |
|---|---|---|---|---|---|
| fast_low_supply (CI run) | 20 to 25 | 0.934 to 0.987 V | 93 mV | 0.152 LSB | 0.016 LSB |
| fast_low_supply_wcs | 7 to 12 | 0.924 to 0.995 V | 85 mV | 0.311 LSB | 0.020 LSB |
| typical_low_supply | 14 to 18 | 0.935 to 0.981 V | 99 mV | 0.076 LSB | 0.018 LSB |
| slow | 9 to 14 | 0.934 to 0.996 V | 84 mV | 0.216 LSB | 0.023 LSB |

**Host steps after the temperature has moved** (`held_trim`, 8-bit high range, search at the corner, steps at the other end of the temperature range with the trim held)

| corner of the search | steps at | seeds | trims reached | code 255 at the search, at the steps | least headroom at the steps | worst error 1 us after a step to or from code 255 (row: 0.5 LSB) | largest drift (row: 0.1 LSB) |
|---|---|---|---|---|---|---|---|
| slow | 85 C | none | 12 | 0.977, 1.002 V | 78 mV | 0.281 LSB | 0.022 LSB |
| slow | 85 C | 20 | 9 to 14 | 0.934 to 0.996, 0.957 to 1.026 V | 54 mV | 0.389 LSB | 0.024 LSB |
| fast_cold_low_supply | 85 C | none | 25 | 0.973, 0.995 V | 85 mV | 0.067 LSB | 0.016 LSB |
| fast_cold_low_supply | 85 C | 20 | 23 to 28 | 0.952 to 1.005, 0.976 to 1.029 V | 51 mV | 0.159 LSB | 0.017 LSB |
| fast_low_supply | -20 C | none | 22 | 0.956, 0.934 V | 146 mV | 0.057 LSB | 0.015 LSB |
| fast_low_supply_wcs | -20 C | none | 9 | 0.952, 0.930 V | 150 mV | 0.144 LSB | 0.020 LSB |

## Findings

- Every figure at the crossings meets its row. The full-scale step at the reset trim at fast_low_supply_wcs, which missed on the cells of commit 3eb5cc6 (1.73 mV rising), settles within 0.85 mV: at 85 C the mirror no longer gives 3 to 5 % more current at a given trim, and code 255 at the reset trim sits at 0.968 V, 112 mV under VDD (note on the scale drift with temperature at a held trim).
- With no mismatch the calibrated code 255 sits at least 104 mV under VDD at every corner with a 1.08 V supply. Over the 20 seeds of the calibrated-step runs the worst seed of each corner comes to 84 to 99 mV under VDD, short of R14's 0.1 V at three of the four, and every seed's steps to and from code 255 settle within 0.311 LSB.
- With the trim of a search at -20 C held at 85 C, code 255 rises by 1.6 to 3.6 % and the worst seed runs it 51 to 54 mV under VDD, where its steps still settle within 0.389 LSB. The same runs on the cells of commit 3eb5cc6 missed with no mismatch (1.09 LSB at slow, 0.75 LSB at fast_cold_low_supply).
- Buffer A's DC gain is under the plan's 80 dB at both fast crossings at every code read (55.8 to 69.9 dB), lowest at code 0. The 96 um output pMOS costs gain at ff. At the calibrated code 255 it keeps 68 dB, above R14's 60 dB. The top five steps lie within 0.03 LSB of the mean LSB, and the DNL with no mismatch at fast_low_supply_wcs is 0.257 LSB, against 0.8 LSB.
- The VG regulator's margin is lowest at fast_low_supply (56.1 deg), as at the fast corner, and the low range's buffer margin is lowest there too (57.5 deg).

Mismatch moves the pre-calibration error and with it the trim, so a seed that needs a higher trim comes closer to VDD; only the `cal_step` and `held_trim` runs hold mismatch here. The idd bench was not run at the crossings, because its row is set at the typical corner only.
