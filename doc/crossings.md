# Crossings of the supply and temperature ranges

CI judges MISTRIM at three corners, each of which ties the process to one end of the supply and temperature ranges. The specification allows 1.08 to 1.32 V and -20 to 85 C in any combination, so we ran each block's shortest bench once more at the crossings below, outside CI. Every figure comes from the drawn ladder, extracted with capacitance only, and every other block as a schematic, with no mismatch. The runs were made on the cells of commit c6884f3 (the buffer's output pMOS back at 0.5 um) with the benches of commit 0751350. The comparator at fast_low_supply was run again on commit 197ed3f, after a mend to its bench (below).

| crossing | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| fast_low_supply | ff | 1.08 V | 85 C | bcs |
| fast_low_supply_wcs | ff | 1.08 V | 85 C | wcs |
| typical_low_supply | tt | 1.08 V | 27 C | typical |
| slow_high_supply | ss | 1.32 V | -20 C | bcs |

The corners are defined in `benches/crossings.toml`, which includes the locked limits, so `signoff sim` judges the rows whose figures a bench prints. HBTs are not used, so their corner follows the passives. `make crossings` runs every bench below one at a time and leaves each run's log and deck in `build/crossings/NAME/`, where NAME is the bench and the crossing. We ran the same commands four at a time, each with its own `--out`, in about 25 minutes.

## Benches

- `loop` covers the buffers in both ranges and both channels, fbnet and the VG regulator, with the mirror, drivers and ladder at their operating points.
- `step` covers the ladder, drivers, mirror and buffer A in a full-scale step at the reset trim.
- `comparator` covers the comparator, with VIN behind a real buffer and feedback network.
- `dnl` and `xtalk` are the CI benches of the DNL and crosstalk rows, run at the two extreme crossings with no mismatch.
- `cal` gives the calibrated trim of each range (`--samples 0`), at each 1.08 V crossing.
- `step_calibrated` is the step bench at the trims of that cal run, and prints the distance from code 255 to VDD.
- `headroom` puts buffer A at codes 0, 64, 128, 192 and 250 to 255 (8-bit mode, high range) at the trim given by `--at trim=N`. It prints the distance from code 255 to VDD, the buffer's own DC gain at codes 0, 128 and 255, and the error of each of the top five steps against the mean LSB of codes 64 to 192.

## Results

Limits marked "row" are locked rows of the specification. The others come from the plan's budgets, the comparator's own note or a design-review finding.

**Loop, step, dnl and xtalk** (reset trim)

| crossing | pm high, low, VG (row: 50 deg) | step rise, fall at 1 us (row: 1.5 mV) | low-range step (stretch: 0.4 mV) | code 0, code 255 | dnl, inl (row: 0.8 LSB) | crosstalk (row: 3 mV) |
|---|---|---|---|---|---|---|
| fast_low_supply | 72.5, 64.5, 62.7 | 0.10, 0.70 mV | 0.036 mV | 0.113, 0.825 V | | |
| fast_low_supply_wcs | 84.6, 82.1, 66.7 | **2.20**, 0.14 mV | 0.066 mV | 0.141, 1.010 V | 0.070, 0.096 LSB | 1.50 mV |
| typical_low_supply | 82.0, 79.3, 65.7 | 0.49, 0.35 mV | 0.057 mV | 0.128, 0.867 V | | |
| slow_high_supply | 78.2, 75.2, 63.9 | 0.24, 0.28 mV | 0.040 mV | 0.110, 0.744 V | 0.090, 0.214 LSB | 0.50 mV |

The dnl runs give a buffer share of 0.091 LSB at fast_low_supply_wcs and 0.008 LSB at slow_high_supply, and every output held within 0.08 mV over its last microsecond.

**Comparator**

| crossing | decision errors | delay (note: 100 ns) | kick | offset at 0.30 V, 0.45 V (budget: 1.5 mV) |
|---|---|---|---|---|
| fast_low_supply | 0 | 71.4 ns | 1.28 mV | -0.78, -0.72 mV |
| fast_low_supply_wcs | 0 | 72.1 ns | 1.28 mV | -0.84, -0.78 mV |
| typical_low_supply | 0 | 66.0 ns | 1.08 mV | -0.59, -0.47 mV |
| slow_high_supply | 0 | 37.7 ns | 1.76 mV | -0.47, -0.47 mV |

The offsets come with no mismatch, so they hold the kickback imbalance between OUTA and VTGT and little else.

**Calibration and the calibrated step**

| crossing | trim, code high | trim, code low | error high, low (row: 8 mV) | error before | code 255 under VDD (R14: 0.1 V) | step rise, fall (row: 1.5 mV) |
|---|---|---|---|---|---|---|
| fast_low_supply | 15, 51 | 15, 67 | 2.78, 0.37 mV | 52.9, 64.8 mV | 0.124 V | 0.18, 0.76 mV |
| fast_low_supply_wcs | 2, 48 | 0, 67 | 2.74, 1.04 mV | 4.4, 22.1 mV | **0.094 V** | 0.31, 0.12 mV |
| typical_low_supply | 13, 48 | 12, 65 | 2.41, 0.90 mV | 32.8, 42.3 mV | 0.115 V | 0.64, 0.42 mV |

**Buffer A's DC gain** (headroom bench; plan budget 80 dB)

| crossing | trim | gain at codes 0, 128, 255 | top five steps, worst error |
|---|---|---|---|
| fast_low_supply | 15 | 62.7, 80.0, 78.6 dB | 0.045 LSB |
| fast_low_supply_wcs | 4 | 64.6, 80.4, 72.2 dB | 0.047 LSB |
| fast_low_supply_wcs | 2 | 64.2, 80.1, 74.2 dB | 0.045 LSB |
| typical_low_supply | 13 | 96.4, 104.6, 93.1 dB | 0.070 LSB |

## Findings

- The first run of these crossings on the final cells, with the output pMOS at 1 um, missed the settling row after calibration at both fast crossings (2.71 mV rising at fast_low_supply_wcs, 1.79 mV falling at fast_low_supply) and gave 7.38 mV at the reset trim at fast_low_supply_wcs. The output pMOS went back to 0.5 um (note on the output pMOS length), and every calibrated step now settles within 0.76 mV.
- The untrimmed step at fast_low_supply_wcs still misses, 2.20 mV on the rising edge. Code 255 sits at 1.010 V there, 70 mV under VDD, and the output stage leaves saturation near the top of the step. After calibration the trim falls to 2 and the same step settles within 0.31 mV, so the miss is confined to the reset trim at this crossing.
- The calibrated code 255 sits 94 mV under VDD at fast_low_supply_wcs, 6 mV short of R14's 0.1 V. The step there still settles within 0.31 mV.
- Buffer A's DC gain is under the plan's 80 dB at code 0 at both fast crossings (62.7 to 64.6 dB) and at code 255 (72 to 79 dB). The gain is lowest at code 0, not at code 255, so the shortfall is not only a matter of headroom. The top five steps lie within 0.05 LSB of the mean LSB, and the DNL with no mismatch at fast_low_supply_wcs is 0.070 LSB, so the shortfall shows in neither.
- The comparator bench counted a decision of -1.9 mV on DEC at fast_low_supply as a measure that had not run, because its marker was -1, and exited with an error. The marker is now 1e30 (note on the bench checks), and the rerun gave no failure.

## Low range at the high range's ladder current

The low range changed after the runs above (note on the low range): the range pin now switches the feedback network and the buffer's sink, and I_L is the same in both ranges. We reran the benches that cover the changed blocks at the four crossings on the cells of commit 0c2882a, with `benches/crossings.toml`: `loop` and `step` at each crossing, the `dnl` bench in the low range with no mismatch (`--samples 0 --at low_range=1`) at each crossing, and `xtalk`, which now runs with both channels in the high range and then both in the low range, at the two extreme crossings. They ran three at a time, with other work on the machine. The comparator, calibration and headroom runs were not repeated.

| crossing | pm high, low, VG (row: 50 deg) | step rise, fall at 1 us (row: 1.5 mV) | low-range step rise, fall (stretch: 0.4 mV) | low range code 0, code 255 | low-range dnl, inl, steps backwards | crosstalk high, low (row: 3 mV) |
|---|---|---|---|---|---|---|
| fast_low_supply | 72.3, 62.9, 62.6 | 0.10, 0.70 mV | 0.012, 0.019 mV | 0.324, 0.540 V | 0.041, 0.084 LSB, 0 | |
| fast_low_supply_wcs | 84.5, 78.1, 66.7 | **2.25**, 0.12 mV | 0.022, 0.031 mV | 0.397, 0.661 V | 0.042, 0.087 LSB, 0 | 1.50, 1.03 mV |
| typical_low_supply | 82.0, 75.3, 65.7 | 0.49, 0.36 mV | 0.020, 0.026 mV | 0.342, 0.566 V | 0.070, 0.148 LSB, 0 | |
| slow_high_supply | 78.1, 70.5, 63.9 | 0.24, 0.28 mV | 0.015, 0.019 mV | 0.294, 0.486 V | 0.094, 0.202 LSB, 0 | 0.50, 0.39 mV |

The low range's margin is lowest at fast_low_supply (62.9 deg), as at the fast corner. The untrimmed high-range step at fast_low_supply_wcs misses as before (2.25 mV against 2.20 mV), since nothing in the high range's output stage changed. The low range's ends move with the rppd corner as the high range's do, and the calibration removes that.

Mismatch moves the pre-calibration error and with it the trim, so a seed that needs a higher trim comes closer to VDD. No run at a crossing used mismatch. The idd bench was not run at the crossings, because its row is set at the typical corner only.

## Five-bit trim

The mirror's trim gained a fifth bit (note on the trim steps), so the calibrations at 1.08 V were made again on the cells and benches of commit 2c70de6, with the slow corner added (`make crossings` now calibrates there too): `signoff sim benches/crossings.toml cal --corner C --samples 0` at each 1.08 V crossing and `signoff sim signoff/mistrim.toml cal --corner slow --samples 0`, then `headroom` at each one's high-range trim (`--at trim=N`). The cal bench now also loads codes 0 and 255 after each search and reads OUTA. The loop, step, comparator, dnl and xtalk runs and the calibrated step were not repeated.

| corner | trim high, low | error high, low (row: 8 mV) | high range after calibration, code 0 and 255 | low range after calibration, code 0 and 255 | code 255 under VDD | gain at codes 0, 128, 255 (60 dB asked at code 255) |
|---|---|---|---|---|---|---|
| slow | 10, 11 | 0.39, 0.53 mV | 0.147, 0.955 V | 0.385, 0.634 V | 0.125 V | 104.7, 108.8, 100.1 dB |
| fast_low_supply | 21, 20 | 2.33, 0.39 mV | 0.138, 0.987 V | 0.382, 0.636 V | 0.093 V | 63.4, 80.5, 75.4 dB |
| fast_low_supply_wcs | 8, 7 | 0.47, 0.81 mV | 0.137, 0.983 V | 0.379, 0.631 V | 0.098 V | 64.2, 80.0, 74.6 dB |
| typical_low_supply | 15, 16 | 3.08, 0.47 mV | 0.142, 0.962 V | 0.385, 0.637 V | 0.119 V | 96.4, 104.6, 93.8 dB |

With no mismatch every trim lies at least 7 steps inside 0 to 31, where the four-bit trim ended at 0 in the low range at fast_low_supply_wcs. Buffer A keeps at least 74.6 dB of gain at the calibrated code 255. The high range's code 0 after calibration sits above 0.14 V at slow (0.147 V) and typical_low_supply (0.142 V), and its code 255 under 0.96 V at slow (0.955 V): the nominal ends are not wider than the span yet (signoff/pending, trim_range). Code 255 sits 93 and 98 mV under VDD at the two fast crossings, short of R14's 0.1 V.
