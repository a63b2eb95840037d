# Crossings of the supply and temperature ranges

CI judges MISTRIM at three corners, each of which ties the process to one end of the supply and temperature ranges. The specification allows 1.08 to 1.32 V and -20 to 85 C in any combination, so we ran each block's shortest bench once more at the crossings below, outside CI. Every figure comes from the schematic, with no mismatch. The runs were made at commit b76c1e7, whose cells have the switch rail VSW on a flipped voltage follower, the leakage twins behind 50 kOhm, C_f at 3.0 pF and benches that give `.nodeset` starting values for the mirror's bias loop. They have not been run again since the buffer's gain mend at code 0, the mirror's start-up diode and the drawn ladder.

| crossing | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| fast_low_supply | ff | 1.08 V | 85 C | bcs |
| fast_low_supply_wcs | ff | 1.08 V | 85 C | wcs |
| typical_low_supply | tt | 1.08 V | 27 C | typical |
| slow_high_supply | ss | 1.32 V | -20 C | bcs |

The corners are defined in `benches/crossings.toml`, which includes the locked limits, so `signoff sim` judges the rows whose figures a bench prints. HBTs are not used, so their corner follows the passives. `make crossings` runs every bench below one at a time and leaves each run's log and deck in `build/crossings/BENCH.CROSSING/`. We ran the same commands two at a time, each with its own `--out`. The loop bench took 7 to 10 minutes a crossing and the others 1 to 3 minutes.

## Benches

- `loop` covers the buffers in both ranges and both channels, fbnet and the VG regulator, with the mirror, drivers and ladder at their operating points.
- `step` covers the ladder, drivers, mirror and buffer A in a full-scale step at the reset trim.
- `comparator` covers the comparator, with VIN behind a real buffer and feedback network.
- `cal` gives the calibrated trim of each range (`--samples 0`).
- `step_calibrated` is the step bench at the trims taken from the cal run (`--at trim_high=N --at trim_low=M`), and prints the distance from code 255 to VDD.
- `headroom` puts buffer A at codes 0, 64, 128, 192 and 250 to 255 (8-bit mode, high range) at the trim given by `--at trim=N`. It prints OUTA, its distance to VDD at code 255, the buffer's own DC gain at codes 0, 128 and 255, and the error of each of the top five steps against the mean LSB of codes 64 to 192.

`make crossings` runs cal, step_calibrated and headroom at typical_low_supply, and headroom at fast_low_supply_wcs at the reset trim 4. We also ran cal, step_calibrated and headroom at fast_low_supply and at fast_low_supply_wcs with the trims their own cal runs gave.

At b76c1e7 the committed `benches/headroom.sp` still connected VSW to the mirror, which lost that pin when the rail moved into the ladder, so ngspice stopped with "Too many parameters for subcircuit type mirror". The headroom figures below come from a copy of the deck with that one pin removed (`build/scratch/headroom.sp`), run through a copy of `benches/crossings.toml` that points at it. The deck was then mended in the same way, with the `.nodeset` of the other benches added. The mended deck at typical_low_supply with trim 13 gave 85.7, 98.9 and 90.2 dB and 0.115 V of headroom, the same as the copy (`signoff sim benches/crossings.toml headroom --corner typical_low_supply --at trim=13 -j 1`).

## Results

Limits marked "row" are locked rows of the specification. The others come from the plan's budgets, the comparator's own note or a design-review finding and are marked as such.

| crossing | bench | figure | value | limit | status | run |
|---|---|---|---|---|---|---|
| fast_low_supply | loop | pm_high_deg | 74.5 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner fast_low_supply -j 1` |
| fast_low_supply | loop | pm_low_deg | 67.2 | 50 min, row | met | same run |
| fast_low_supply | loop | pm_vg_deg | 63.4 | 50 min, row | met | same run |
| fast_low_supply | step | settle_high_mv (rise, fall) | 0.298 (0.108, 0.298) | 1.5 max, row | met | `signoff sim benches/crossings.toml step --corner fast_low_supply -j 1` |
| fast_low_supply | step | settle_low_mv | 0.037 | 0.4 max, stretch row | met | same run |
| fast_low_supply | step | high_code0_v, high_code255_v | 0.114, 0.825 | | printed | same run |
| fast_low_supply | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner fast_low_supply -j 1` |
| fast_low_supply | comparator | delay_ns | 71.3 | 100, comparator note | met | same run |
| fast_low_supply | comparator | kick_mv | 1.24 | | printed | same run |
| fast_low_supply | comparator | offset_low_mv, offset_high_mv | -0.78, -0.72 | 1.5, kickback in the calibration budget | met | same run |
| fast_low_supply | cal | trim_high, code_high | 15, 51 | | printed | `signoff sim benches/crossings.toml cal --corner fast_low_supply --samples 0 -j 1` |
| fast_low_supply | cal | trim_low, code_low | 15, 66 | | printed | same run |
| fast_low_supply | cal | error_high_mv, error_low_mv | 1.94, 0.56 | 8 max, row | met | same run |
| fast_low_supply | step_calibrated, trims 15 and 15 | high_headroom_v (high_code255_v) | 0.124 (0.956) | 0.1 min, R14 | met | `signoff sim benches/crossings.toml step_calibrated --corner fast_low_supply --at trim_high=15 --at trim_low=15 -j 1` |
| fast_low_supply | step_calibrated, trims 15 and 15 | settle_high_mv (rise, fall) | 0.262 (0.194, 0.262) | 1.5 max, row | met | same run |
| fast_low_supply | step_calibrated, trims 15 and 15 | settle_low_mv | 0.042 | 0.4 max, stretch row | met | same run |
| fast_low_supply | headroom, trim 15 | gain_code0_db, gain_code128_db, gain_code255_db | 59.3, 74.3, 69.5 | 80, plan budget | **missed** | `signoff sim build/scratch/crossings_headroom.toml headroom --corner fast_low_supply --at trim=15 -j 1` |
| fast_low_supply | headroom, trim 15 | top_step_error_lsb | 0.033 | | printed | same run |
| fast_low_supply_wcs | loop | pm_high_deg | 86.9 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner fast_low_supply_wcs -j 1` |
| fast_low_supply_wcs | loop | pm_low_deg | 84.9 | 50 min, row | met | same run |
| fast_low_supply_wcs | loop | pm_vg_deg | 67.3 | 50 min, row | met | same run |
| fast_low_supply_wcs | step | settle_high_mv (rise, fall) | 2.25 (2.251, 0.509) | 1.5 max, row | **missed** | `signoff sim benches/crossings.toml step --corner fast_low_supply_wcs -j 1` |
| fast_low_supply_wcs | step | settle_low_mv | 0.067 | 0.4 max, stretch row | met | same run |
| fast_low_supply_wcs | step | high_code0_v, high_code255_v | 0.142, 1.010 | | printed | same run |
| fast_low_supply_wcs | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner fast_low_supply_wcs -j 1` |
| fast_low_supply_wcs | comparator | delay_ns | 72.0 | 100, comparator note | met | same run |
| fast_low_supply_wcs | comparator | kick_mv | 1.23 | | printed | same run |
| fast_low_supply_wcs | comparator | offset_low_mv, offset_high_mv | -0.78, -0.72 | 1.5, kickback in the calibration budget | met | same run |
| fast_low_supply_wcs | headroom, trim 4 | headroom_v (code255_v) | 0.070 (1.010) | | printed | `signoff sim build/scratch/crossings_headroom.toml headroom --corner fast_low_supply_wcs --at trim=4 -j 1` |
| fast_low_supply_wcs | headroom, trim 4 | gain_code0_db, gain_code128_db, gain_code255_db | 61.2, 74.8, 63.8 | 80, plan budget | **missed** | same run |
| fast_low_supply_wcs | headroom, trim 4 | top_step_error_lsb | 0.042 | | printed | same run |
| fast_low_supply_wcs | cal | trim_high, code_high | 2, 48 | | printed | `signoff sim benches/crossings.toml cal --corner fast_low_supply_wcs --samples 0 -j 1` |
| fast_low_supply_wcs | cal | trim_low, code_low | 0, 67 | | printed | same run |
| fast_low_supply_wcs | cal | error_high_mv, error_low_mv | 1.89, 0.45 | 8 max, row | met | same run |
| fast_low_supply_wcs | step_calibrated, trims 2 and 0 | high_headroom_v (high_code255_v) | 0.094 (0.986) | 0.1 min, R14 | **missed** | `signoff sim benches/crossings.toml step_calibrated --corner fast_low_supply_wcs --at trim_high=2 --at trim_low=0 -j 1` |
| fast_low_supply_wcs | step_calibrated, trims 2 and 0 | settle_high_mv (rise, fall) | 0.453 (0.393, 0.453) | 1.5 max, row | met | same run |
| fast_low_supply_wcs | step_calibrated, trims 2 and 0 | settle_low_mv | 0.064 | 0.4 max, stretch row | met | same run |
| fast_low_supply_wcs | headroom, trim 2 | gain_code0_db, gain_code128_db, gain_code255_db | 60.7, 74.6, 65.0 | 80, plan budget | **missed** | `signoff sim build/scratch/crossings_headroom.toml headroom --corner fast_low_supply_wcs --at trim=2 -j 1` |
| fast_low_supply_wcs | headroom, trim 2 | top_step_error_lsb | 0.031 | | printed | same run |
| typical_low_supply | loop | pm_high_deg | 83.4 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner typical_low_supply -j 1` |
| typical_low_supply | loop | pm_low_deg | 81.7 | 50 min, row | met | same run |
| typical_low_supply | loop | pm_vg_deg | 66.3 | 50 min, row | met | same run |
| typical_low_supply | step | settle_high_mv (rise, fall) | 0.465 (0.465, 0.356) | 1.5 max, row | met | `signoff sim benches/crossings.toml step --corner typical_low_supply -j 1` |
| typical_low_supply | step | settle_low_mv | 0.058 | 0.4 max, stretch row | met | same run |
| typical_low_supply | step | high_code0_v, high_code255_v | 0.128, 0.867 | | printed | same run |
| typical_low_supply | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner typical_low_supply -j 1` |
| typical_low_supply | comparator | delay_ns | 65.9 | 100, comparator note | met | same run |
| typical_low_supply | comparator | kick_mv | 1.07 | | printed | same run |
| typical_low_supply | comparator | offset_low_mv, offset_high_mv | -0.59, -0.47 | 1.5, kickback in the calibration budget | met | same run |
| typical_low_supply | cal | trim_high, code_high | 13, 48 | | printed | `signoff sim benches/crossings.toml cal --corner typical_low_supply --samples 0 -j 1` |
| typical_low_supply | cal | trim_low, code_low | 12, 65 | | printed | same run |
| typical_low_supply | cal | error_high_mv, error_low_mv | 2.64, 0.92 | 8 max, row | met | same run |
| typical_low_supply | step_calibrated, trims 13 and 12 | high_headroom_v (high_code255_v) | 0.115 (0.965) | 0.1 min, R14 | met | `signoff sim benches/crossings.toml step_calibrated --corner typical_low_supply --at trim_high=13 --at trim_low=12 -j 1` |
| typical_low_supply | step_calibrated, trims 13 and 12 | settle_high_mv (rise, fall) | 0.591 (0.591, 0.415) | 1.5 max, row | met | same run |
| typical_low_supply | step_calibrated, trims 13 and 12 | settle_low_mv | 0.063 | 0.4 max, stretch row | met | same run |
| typical_low_supply | headroom, trim 13 | gain_code0_db, gain_code128_db, gain_code255_db | 85.7, 98.9, 90.2 | 80, plan budget | met | `signoff sim build/scratch/crossings_headroom.toml headroom --corner typical_low_supply --at trim=13 -j 1` |
| typical_low_supply | headroom, trim 13 | top_step_error_lsb | 0.069 | | printed | same run |
| slow_high_supply | loop | pm_high_deg | 79.6 | 50 min, row | met | `signoff sim benches/crossings.toml loop --corner slow_high_supply -j 1` |
| slow_high_supply | loop | pm_low_deg | 77.5 | 50 min, row | met | same run |
| slow_high_supply | loop | pm_vg_deg | 64.5 | 50 min, row | met | same run |
| slow_high_supply | step | settle_high_mv (rise, fall) | 0.297 (0.248, 0.297) | 1.5 max, row | met | `signoff sim benches/crossings.toml step --corner slow_high_supply -j 1` |
| slow_high_supply | step | settle_low_mv | 0.041 | 0.4 max, stretch row | met | same run |
| slow_high_supply | step | high_code0_v, high_code255_v | 0.110, 0.744 | | printed | same run |
| slow_high_supply | comparator | decision_errors, gross_errors | 0, 0 | 0 | met | `signoff sim benches/crossings.toml comparator --corner slow_high_supply -j 1` |
| slow_high_supply | comparator | delay_ns | 37.7 | 100, comparator note | met | same run |
| slow_high_supply | comparator | kick_mv | 1.73 | | printed | same run |
| slow_high_supply | comparator | offset_low_mv, offset_high_mv | -0.41, -0.41 | 1.5, kickback in the calibration budget | met | same run |

The comparator's offsets come with no mismatch, so they hold the kickback imbalance between OUTA and VTGT and little else, and we judge them against the calibration budget's 1.5 mV for kickback. Its search_failures was 0 in every run. Each step run's settled levels held within 0.015 mV, so every settling figure was printed.

## Full-scale step

The falling-edge misses that the older cells showed at typical_low_supply and fast_low_supply_wcs are gone, and no falling edge now exceeds 0.51 mV. One step still misses: the rising edge at fast_low_supply_wcs at the reset trim, 2.25 mV against 1.5 mV (1.47 mV on the older cells). There, code 255 sits at 1.010 V, 70 mV under VDD, and the loop bench gives buffer A 45.8 dB of loop gain and a 0.57 MHz crossover at code 255, against 53.7 dB and 1.08 MHz at code 128. The rising edge ends on that slow loop, which probably explains the miss. We did not confirm it with a waveform, and did not separate the part that C_f's move to 3.0 pF plays.

After calibration at the same crossing the trim falls to 2, code 255 moves down to 0.986 V, and the step settles within 0.39 mV rising and 0.45 mV falling. The miss is therefore confined to the reset trim at this crossing.

## Code 255 and buffer gain at the fast crossings (R2)

At ff, 1.08 V and 85 C, buffer A's DC gain is under the plan's 80 dB at every code measured, at the reset trim and after calibration alike:

| crossing | trim | code 255 | under VDD | gain at 0, 128, 255 |
|---|---|---|---|---|
| fast_low_supply | 15 | 0.956 V | 0.124 V | 59.3, 74.3, 69.5 dB |
| fast_low_supply_wcs | 4 | 1.010 V | 0.070 V | 61.2, 74.8, 63.8 dB |
| fast_low_supply_wcs | 2 | 0.986 V | 0.094 V | 60.7, 74.6, 65.0 dB |
| typical_low_supply | 13 | 0.965 V | 0.115 V | 85.7, 98.9, 90.2 dB |

The gain is lowest at code 0, not at code 255, so the shortfall is not only a matter of headroom. The top five steps still lie within 0.042 LSB of the mean LSB of codes 64 to 192, so the loss of 0.3 to 1.2 LSB over codes 251 to 255 that R2 predicted for the first plan does not appear. The share of the gain shortfall in the DNL at these crossings is not measured, because the dnl bench was not run there.

## Calibrated headroom at 1.08 V (R14)

Calibration puts code 48 of the high range at 0.30 V, so the calibrated code 255 rises as code 0 falls. At typical_low_supply the trim is 13 and code 255 lands 0.115 V under VDD. At fast_low_supply the range is short, the trim reaches its top code 15 and the search ends at code 51, which leaves code 255 at 0.956 V, 0.124 V under VDD. At fast_low_supply_wcs the trim is 2, code 0 sits at 0.138 V and code 255 at 0.986 V, 94 mV under VDD. R14 asks for at least 0.1 V, so it is missed there by 6 mV with no mismatch. The step there still settles within 0.45 mV, and the buffer's gain at code 255 (65.0 dB) is close to that at the reset trim.

Mismatch moves the pre-calibration error and with it the trim, so a seed that needs a higher trim comes closer to VDD. No seed was run at any crossing.

## Open

- settle_high misses at fast_low_supply_wcs at the reset trim (2.25 mV, rising edge). It is met after calibration there.
- R14 misses at fast_low_supply_wcs after calibration (94 mV under VDD against 0.1 V).
- Buffer A's DC gain at both fast crossings is 59 to 75 dB, under the plan's 80 dB.
- `benches/headroom.sp` must drop VSW from the mirror instance before `make crossings` can run its headroom benches.
- The dnl, xtalk and idd benches were not run at the crossings, and no run at a crossing used mismatch.
