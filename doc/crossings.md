# Crossings of the supply and temperature ranges

CI judges MISTRIM at three corners, each of which ties the process to one end of the supply and temperature ranges. The specification allows 1.08 to 1.32 V and -20 to 85 C in any combination, so each block's shortest bench runs once more at the crossings below, outside CI, and the host steps after calibration run over 20 mismatch seeds at every corner with a 1.08 V supply.

Every figure here was made on the cells and benches of commit 3eb5cc6, with the drawn ladder extracted with capacitance only and every other block as a schematic. The runs of `make crossings` have no mismatch. The calibrated-step runs have the kit's mismatch over 20 seeds: those at fast_low_supply are the row `settle_calibrated` of the clean-clone CI run of commit 3eb5cc6, and the others are the runs of `make calibrated-steps` on the same commit.

| crossing | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| fast_low_supply | ff | 1.08 V | 85 C | bcs |
| fast_low_supply_wcs | ff | 1.08 V | 85 C | wcs |
| typical_low_supply | tt | 1.08 V | 27 C | typical |
| slow_high_supply | ss | 1.32 V | -20 C | bcs |

The corners are defined in `benches/crossings.toml`, which includes the locked limits, so `signoff sim` judges the rows whose figures a bench prints. HBTs are not used, so their corner follows the passives. `make crossings` runs every bench below one at a time and leaves each run's log and deck in `build/crossings/NAME/`, where NAME is the bench and the crossing; the runs here were the same commands, eight at a time, each with its own `--out`. `make calibrated-steps` runs the `cal_step` bench at fast_low_supply_wcs, typical_low_supply and slow into `build/calibrated_steps/`; the runs here were the same bench at the three corners in one `signoff sim` call.

## Benches

- `loop` covers the buffers in both ranges and both channels, fbnet and the VG regulator, with the mirror, drivers and ladder at their operating points.
- `step` covers the ladder, drivers, mirror and buffer A in a full-scale step at the reset trim, in both ranges.
- `comparator` covers the comparator, with VIN behind a real buffer and feedback network.
- `dnl` and `xtalk` are the CI benches of the DNL and crosstalk rows, run at the two extreme crossings with no mismatch; `xtalk` runs both channels in the high range and then both in the low range.
- `cal` gives the calibrated trim of each range (`--samples 0`), at each corner with a 1.08 V supply, the slow corner among them.
- `step_calibrated` is the step bench at the trims of that cal run, and prints the distance from code 255 to VDD.
- `headroom` puts buffer A at codes 0, 64, 128, 192 and 250 to 255 (8-bit mode, high range) at the trim given by `--at trim=N`. It prints the distance from code 255 to VDD, the buffer's own DC gain at codes 0, 128 and 255, and the error of each of the top five steps against the mean LSB of codes 64 to 192.
- `cal_step` runs the high-range search with the controller through d_cosim and then host codes 0, 255, 0 and 255, each held 4 us, and gives the worst error 1 us after a step to or from code 255 in LSB of the calibrated range.

## Results

Limits marked "row" are locked rows of the specification or rows of the project's own configurations. The others come from the plan's budgets, the comparator's own note or a design-review finding.

**Loop, step, dnl and xtalk** (reset trim, no mismatch)

| crossing | pm high, low, VG (row: 50 deg) | step rise, fall at 1 us (row: 1.5 mV) | low-range step rise, fall (stretch: 0.4 mV) | high range code 0, code 255 | low range code 0, code 255 | dnl, inl (row: 0.8 LSB) | crosstalk high, low (row: 3 mV) |
|---|---|---|---|---|---|---|---|
| fast_low_supply | 70.1, 59.6, 56.2 | 0.09, 0.57 mV | 0.010, 0.017 mV | 0.122, 0.836 V | 0.330, 0.546 V | | |
| fast_low_supply_wcs | 83.1, 75.9, 63.6 | **1.73**, 1.07 mV | 0.008, 0.018 mV | 0.150, 1.022 V | 0.404, 0.668 V | 0.167, 0.170 LSB | 0.57, 0.42 mV |
| typical_low_supply | 80.9, 73.6, 62.4 | 0.15, 0.11 mV | 0.016, 0.022 mV | 0.130, 0.884 V | 0.349, 0.577 V | | |
| slow_high_supply | 77.2, 68.9, 59.9 | 0.14, 0.18 mV | 0.014, 0.018 mV | 0.112, 0.775 V | 0.305, 0.506 V | 0.090, 0.209 LSB | 0.12, 0.08 mV |

The dnl runs have no step backwards, give a buffer share of 0.22 LSB at fast_low_supply_wcs and 0.009 LSB at slow_high_supply, and every output held within 0.09 mV over its last microsecond.

**Comparator**

| crossing | decision errors | delay (note: 100 ns) | kick | offset at 0.30 V, 0.45 V (budget: 1.5 mV) |
|---|---|---|---|---|
| fast_low_supply | 0 | 60.4 ns | 1.27 mV | -0.78, -0.53 mV |
| fast_low_supply_wcs | 0 | 62.4 ns | 1.28 mV | -0.84, -0.59 mV |
| typical_low_supply | 0 | 54.4 ns | 1.05 mV | -0.53, -0.28 mV |
| slow_high_supply | 0 | 36.4 ns | 1.55 mV | -0.41, -0.09 mV |

The offsets come with no mismatch, so they hold the kickback imbalance between OUTA and VTGT and little else.

**Calibration and the calibrated step** (no mismatch)

| corner | trim, code high | trim, code low | error high, low (row: 8 mV) | error before, high and low | high range code 0, code 255 | code 255 under VDD (R14: 0.1 V) | step rise, fall (row: 1.5 mV) |
|---|---|---|---|---|---|---|---|
| slow | 12, 47 | 12, 64 | 1.95, 0.39 mV | 9.0, 15.4 mV | 0.144, 0.978 V | 0.102 V | 0.39, 0.84 mV |
| fast_low_supply | 19, 48 | 19, 69 | 2.45, 1.02 mV | 43.3, 65.4 mV | 0.142, 0.965 V | 0.115 V | 0.13, 0.33 mV |
| fast_low_supply_wcs | 7, 48 | 7, 67 | 2.10, 0.80 mV | 14.4, 20.6 mV | 0.141, 0.969 V | 0.111 V | 0.12, 1.01 mV |
| typical_low_supply | 15, 49 | 16, 65 | 0.81, 0.92 mV | 28.0, 43.7 mV | 0.142, 0.960 V | 0.120 V | 0.21, 0.07 mV |

After calibration the low range's code 0 sits at 0.382 to 0.386 V and its code 255 at 0.631 to 0.639 V at these corners (rows `cal_code0_low` and `cal_code255_low`: 0.39 V at most and 0.61 V at least).

**Buffer A's DC gain** (headroom bench; plan budget 80 dB)

| corner | trim | gain at codes 0, 128, 255 | code 255 under VDD | top five steps, worst error |
|---|---|---|---|---|
| fast_low_supply_wcs | 10 (reset) | 59.8, 72.9, 60.6 dB | 0.059 V | 0.030 LSB |
| slow | 12 | 105.8, 110.3, 100.9 dB | 0.102 V | 0.085 LSB |
| fast_low_supply | 19 | 58.2, 72.4, 69.2 dB | 0.115 V | 0.020 LSB |
| fast_low_supply_wcs | 7 | 58.8, 72.4, 67.9 dB | 0.111 V | 0.007 LSB |
| typical_low_supply | 15 | 90.2, 102.7, 97.9 dB | 0.120 V | 0.067 LSB |

**Host steps after calibration** (`cal_step`, 20 mismatch seeds, 8-bit high range)

| corner | trims reached | code 255, lowest to highest | least headroom under VDD | worst error 1 us after a step to or from code 255 (row: 0.5 LSB) | largest drift over the last microsecond (row: 0.1 LSB) |
|---|---|---|---|---|---|
| fast_low_supply (CI run) | 17 to 23 | 0.937 to 1.004 V | 76 mV | 0.227 LSB | 0.016 LSB |
| fast_low_supply_wcs | 5 to 10 | 0.948 to 1.007 V | 73 mV | 0.386 LSB | 0.021 LSB |
| typical_low_supply | 13 to 19 | 0.944 to 1.000 V | 80 mV | 0.070 LSB | 0.019 LSB |
| slow | 9 to 16 | 0.937 to 1.020 V | 60 mV | 0.400 LSB | 0.025 LSB |

## Findings

- The untrimmed full-scale step at fast_low_supply_wcs misses, 1.73 mV on the rising edge. Code 255 sits at 1.022 V there, 59 mV under VDD, and the output stage's gain at code 255 is down to 60.6 dB. After calibration the trim falls to 7, code 255 sits 111 mV under VDD and the same step settles within 1.01 mV, so the miss is confined to the reset trim at this crossing.
- With no mismatch the calibrated code 255 sits at least 102 mV under VDD at every corner with a 1.08 V supply. Over the 20 seeds of the calibrated-step runs the worst seed of each corner comes to 60 to 80 mV under VDD (last table), short of R14's 0.1 V, and every seed's steps to and from code 255 still settle within the 0.5 LSB of the row, the worst 0.400 LSB at slow on the falling step.
- Buffer A's DC gain is under the plan's 80 dB at both fast crossings at every code read (58.2 to 72.9 dB). The gain is lowest at code 0, not at code 255, so the shortfall is not only a matter of headroom; the 72 um output pMOS costs gain at ff (note on settling after calibration). The top five steps lie within 0.03 LSB of the mean LSB, and the DNL with no mismatch at fast_low_supply_wcs is 0.167 LSB, against 0.8 LSB.
- The VG regulator's margin is lowest at fast_low_supply (56.2 deg), as at the fast corner, and the low range's buffer margin is lowest there too (59.6 deg).

Mismatch moves the pre-calibration error and with it the trim, so a seed that needs a higher trim comes closer to VDD; only the `cal_step` runs hold mismatch here. The idd bench was not run at the crossings, because its row is set at the typical corner only.
