# Search bench around the Verilog-A model

The command bench `search_tb` (`benches/search_tb.py`) runs the controller RTL through d_cosim and Icarus against the Verilog-A model of channel A in ngspice. It runs once at each corner. It first makes the model's block runs on the corner's cells and fits the model (`mistrim/model_runs.py`, note on the model), then covers both searches in both ranges and the controller sequences of findings R5, R12 and R13 of the design review on that fit. It prints `cases`, `failures` and one line for each failed case, and the row `search_bench` holds `failures` at 0.

## Circuit

Every deck holds the same model netlist, the controller with its bridges and 4 MHz clock from `benches/controller_cosim.inc`, and one of the two controller model files. Search cases use the 4-clock bias wait. The cases that need the bias wait itself use the 20 us wait.

| instance | module | parameters |
|---|---|---|
| mirror | `mistrim_mirror` (model/mirror.va) | ladder offset, VG_0, B source and trim law from the fit; range share from the mirror schematic |
| VG | resistor from the mirror's VG level | R_VG from the fit |
| ladder | `mistrim_ladder` | I_L, I_tot, I_off, weights and unit conductance from the fit |
| buffer A | `mistrim_buffer` | R_f, gain, offset, bandwidth and output range from the fit; R_g of the low range |
| ground leg | `mistrim_range_leg` (model/range_leg.va) | switched in parallel with R_g in the high range |
| comparator | `mistrim_comparator` | offset and hysteresis from the fit, 20 uV decision span |

The host pins are driven through 1 kOhm onto 50 fF with 5 ns edges, 60 ns after a rising clock edge unless a case places them elsewhere. The controller's outputs follow a clock edge, or reset, by d_cosim's 60 ns delay (note on CI time). VTGT comes from a source through 1 kOhm onto the comparator's 10 pF capacitor, IREF is a 10 uA source, and OUTA carries 10 pF. The strobe output clocks the comparator, and its decision returns through the adc_bridge as comp.

## Model additions

The model of ladder, buffer and comparator is fitted in the high range only, and the search needs both the trim and the range. Two small modules fill the gap.

- `mistrim_mirror` takes the ladder's bus and dump currents on 1 Ohm sense branches and delivers them scaled to the real buses. The scale is I_REF/10 uA times (56 + T)/(56 + T_4), where T is the sum of the fitted shares of the set trim bits and T_4 that of trim 4, and a quarter of that for the ladder in the low range (16 of 64 source units). The twins' current I_off is not scaled, because it comes from the gate bias. The VG reference current and the B source are trimmed copies, so the VG level and the B source follow the trim but not the range.
- `mistrim_range_leg` is the 9.16 kOhm leg (9.13 kOhm and its switch) that the feedback network switches in parallel with 6.70 kOhm in the high range. The buffer model gets R_g,low = R_g (1 + 6.70/9.16) and the leg R_g (1 + 9.16/6.70), where R_g is the fitted high-range value, so their parallel value is exactly the fit.

The range share and the resistor ratio are schematic values, not fitted; a buffer run in the low range would supply them. The trim law is fitted from the mirror's run at every trim code. With the drawn law, (56 + T)/60, the model's tt searches ended at trim 12, code 48 for 0.30 V and trim 10, code 68 for 0.45 V, where the calibration bench on transistors with no mismatch ended at trim 14, code 48 and trim 12, code 66 or 67. With the fitted law they end at trim 14, code 48 and trim 12, code 66.

## Pass test

Before the transients, the bench takes the operating point of the same model netlist at every trim and every code, in both ranges, and keeps the settled OUTA as a table. Each decision of the two searches is then known from the table: OUTA above VTGT plus the comparator offset gives 1, below gives 0, and within a band b of that threshold either decision is allowed. The bench follows both branches wherever a decision falls inside the band, so it gets every (trim, code) that the searches can reach. No case met so far has more than one.

The band is

    b = H/2 + 3 x 20 uV + V_span exp(-2 pi f_3dB x 1.5 us)

with H the comparator hysteresis, 20 uV the comparator model's decision span, V_span the largest OUTA span of any trim and f_3dB the buffer's bandwidth, so the last term is the settling left after the 1.5 us of a step. It is 60 to 150 uV for the three parameter sets.

A search case passes when every one of these holds 1.8 us after the search should have ended:

- trim and cal_code are one of the reachable pairs, code equals cal_code, cal_done is 1 and busy is 0
- cal_err is 1 exactly when cal_code is 0 or 255
- OUTA is within b of the table's value at that trim and code
- for a result inside the range, |OUTA - VTGT| is at most the larger of the two LSB steps around the code at that trim, plus the comparator offset and b
- at the calibration targets of the specification (0.30 V high, 0.45 V low), |OUTA - VTGT| is at most 8 mV, whatever the fitted offset.

Every logic output is read from its dac_bridge and must be under 10 % or over 90 % of VDD. A level in between fails the case.

## Cases

Search cases run with the run's corner, its fit and its supply:

| range | targets |
|---|---|
| high | 0.20, 0.30, 0.50 and 0.80 V, then 10 mV below code 0 at trim 0 and 10 mV above code 255 at trim 15 |
| low | 0.42, 0.45 and 0.55 V, then 10 mV below and above the reach, as in the high range |

The targets outside the range come from the corner's table, so they sit just outside what the searches can reach, and the case expects code 0 or 255 with cal_err.

Sequence cases run at every corner too, in the high range toward 0.30 V:

| case | sequence | expected |
|---|---|---|
| dual_mode_start_refused | MODE = 1, code 0xA5 written, then CAL_START | cal_err, no busy or strobe, code 0xA5, trim 4 |
| mode_with_start | code 0x3C written, MODE and CAL_START raised together | as above, code 0x3C |
| mode_after_start_across_clock_edge | CAL_START 10 ns before a rising clock edge, MODE 10 ns after it | as above; only the MODE pin can refuse this start |
| dual_mode_start_at_reset_release | MODE and CAL_START high before reset is released, 20 us wait | cal_err, no busy or strobe until 2 us after the wait, code 0 |
| update_during_search | UPDATE with DIN 0x96 during step 3 of the code search (bit 5) | the search's own result, then code 0x96 with OUTA at that code |
| mode_and_range_during_search | MODE and RANGE_A raised during the code search | the search's own result, mode_q and range_a_q low until busy falls, high after |
| reset_during_search | RST_N low for two clocks in the code search, a new start 1 us later | busy, flags, code and cal_code cleared with trim 4 and no strobe, then a whole search |
| start_in_bias_wait | CAL_START 2 us after reset, IREF arriving from 8 to 9 us, 20 us wait | busy at 5 us, no strobe before the wait ends, then the search's result |
| edges_on_clock_edge | reset release and CAL_START on rising clock edges, CAL_START held high | one search to its result, no strobe after it |

## What the bench cannot show

- Metastability. Icarus has no setup window, so the split capture of R13, where one synchroniser flop takes a CAL_START edge and the other misses it, cannot happen in d_cosim. The controller's Icarus testbench forces the flops for it. Host edges on the clock edge are run here instead.
- The transistor circuit. The decisions come from the model's settled transfer, so comparator kickback, noise, the buffer's slewing and the dual-mode outputs are not simulated. Cases with MODE = 1 check the logic outputs only.
- The model's range share and low-range R_g, which are schematic values (see above).

## Fit in the run

The bench lists the model's blocks in its `cell` key, so signoff gives each run the corner's header and cells, and `mistrim.model_runs.BlockRuns` fits the model in the run folder before any case. The bench writes a `.spiceinit` there that holds signoff's own lines and adds the mirror and range-leg modules from `build/model/` (`make model`), and runs every deck with that folder as ngspice's start-up folder. A fit that fails, or a parameter that is missing or cannot be read, stops the bench with an error.

## Figures

The CI run on commit 9bff781 (clean clone, `.ci/run`) gave `cases = 20` and `failures = 0` at each corner, about a minute a run. Every figure below comes from the model, fitted in that run on the schematic blocks and the extracted ladder, not from the transistors.

| corner | 0.20 V | 0.30 V | 0.50 V | 0.80 V | 0.42 V low | 0.45 V low | 0.55 V low | comparator offset |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 28 | 14 / 48 | 15 / 108 | 15 / 199 | 6 / 68 | 12 / 67 | 15 / 169 | -0.35 mV |
| slow | 0 / 22 | 7 / 50 | 15 / 101 | 15 / 190 | 1 / 67 | 7 / 74 | 15 / 146 | -0.35 mV |
| fast | 0 / 36 | 15 / 53 | 15 / 115 | 15 / 207 | 10 / 69 | 15 / 71 | 15 / 194 | -0.55 mV |

Each entry is trim / code. At 0.30 V and 0.45 V the calibration bench on transistors with no mismatch ends at 14 / 48 and 12 / 67 at tt, 7 / 50 and 7 / 75 at slow, and 15 / 53 and 15 / 69 at fast (datasheet runs). |OUTA - VTGT| after the search toward 0.30 V is 2.24, 0.56 and 2.75 mV at tt, slow and fast. Every target outside the range ended at code 0 or 255 with cal_err.

With the fault `comparator_input_finger_short` applied (`signoff sim` in a patched copy, this commit's tree), the fitted offset is 23.4, 20.4 and 26.6 mV at tt, slow and fast, and 5 cases fail at each corner: the searches toward 0.30 and 0.45 V and the three sequence cases that end at 0.30 V, each with |OUTA - VTGT| of about 19 to 27 mV against 8 mV. In the CI run signoff counted the fault as caught.

An earlier form of the bench, with the model files of commit 927333f, also caught two faults planted in scratch copies of the RTL: the MODE pin taken out of the refusal (failures = 1, mode_after_start_across_clock_edge) and the trim decision inverted (failures = 38 of 42). The bench stops with an error and exit code 1 when a compiled module is missing, the fit fails or a parameter cannot be read.

## Failures met

- The first mirror module held its sense nodes with zero-volt branches (`V(bus_in) <+ 0`). Every operating point then stopped with "singular matrix: check node bus_sense" and the transient fallback failed. The ladder model is a pure current source, so the sense branches are now 1 Ohm resistors, and the current is read as the branch voltage over 1 Ohm.
- The first cut had two R12 cases, MODE raised with CAL_START on one edge and both high at reset release. With the MODE pin taken out of the refusal in a scratch copy of the RTL, both still passed and the bench gave failures = 0. Both synchronisers resolve in the same clock in those cases, and the start is judged one clock after its edge, so mode_q is already 1 by then. The pin matters only when the MODE synchroniser resolves one clock after that of CAL_START, so the case mode_after_start_across_clock_edge was added. With the same patch it fails, and the bench gives failures = 1.
- With the logic clock and d_cosim's 60 ns output delay, BUSY falls 60 ns after reset, so the reset case's window, which began 50 ns after reset, saw BUSY still high and failed. The window now begins 50 ns after the output delay.
- The fit's comparator ramp began with a decision of 1 below the threshold at slow and fast under the comparator fault, and the fit stopped. The first strobe of each ramp is now a warm-up.

