# MISTRIM datasheet

MISTRIM is a trim DAC for the column readout of an image sensor in IHP SG13G2. It is one 8-bit voltage DAC or two independent 4-bit DACs, selected by a pin, and drives 10 pF column bias lines. At power-up it calibrates its output range against a target voltage from the bench. The conversion is linear current division in an M-2M ladder of thin-oxide nMOS units, read out by transimpedance buffers that hold both ladder buses at one virtual ground. A StrongARM comparator and a calibration controller in SystemVerilog set the range trim and find the code that meets the target.

No figure here is signed off. Every figure names the run that made it and its source:

- **extracted**: transistors, with the drawn ladder extracted with capacitance only and every other block as a schematic with estimated wire loads;
- **schematic**: transistors, every block as a schematic;
- **model**: the Verilog-A model of channel A, fitted at the same corner.

The ladder's wire resistance is not extracted. Noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Modes and ranges

| MODE | outputs | code |
|---|---|---|
| 0 | one 8-bit DAC on OUTA; buffer B rests in its low range with no bus current | DIN[7:0] |
| 1 | two 4-bit DACs | DIN[7:4] on OUTA, DIN[3:0] on OUTB |

| RANGE_A, RANGE_B | range | span | R_f, R_g |
|---|---|---|---|
| 0 | high | 0.15 to 0.95 V | 26.8 kOhm, 3.87 kOhm |
| 1 | low | 0.40 to 0.60 V | 8.10 kOhm, 1.94 kOhm |

The output is V_OUT = (1 + R_f/R_g) VG - R_f I_BUS, with VG about 0.11 V. Every voltage of that transfer is a mirror current times an rppd resistance, so the 5-bit range trim on the mirror (TRIM, ladder current IREF (48 + TRIM)/64, reset value 10) removes the resistor's spread. The ladder current is the same in both ranges, and the range pin switches the feedback network. The low range's nominal ends, about 0.38 and 0.62 V with the trim at mid-scale, lie outside its span, to leave room for the calibration. In the low range the network pulls at least 32 uA out of the output at every code, so the buffer's class-A sink is off there. In dual mode each 4-bit ladder gets 17/16 of the ladder current, so that code 0 still reaches the bottom of both ranges.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | analog in | the bench draws 10 uA out of it |
| VTGT | analog in | calibration target, source impedance up to 1 kOhm |
| OUTA, OUTB | analog out | into 10 pF column bias lines |
| MODE | digital in | 0 one 8-bit DAC, 1 two 4-bit DACs |
| RANGE_A, RANGE_B | digital in | 0 high range, 1 low range |
| CLK, RST_N | digital in | 4 MHz clock, asynchronous reset, released on the clock |
| DIN[7:0], UPDATE | digital in | host code and its strobe |
| CAL_START | digital in | starts the calibration (8-bit mode only) |
| BUSY, CAL_DONE, CAL_ERR | digital out | calibration status |
| CAL_CODE[7:0], TRIM[4:0] | digital out | calibration results |

The host pins are asynchronous to CLK. CAL_START, UPDATE, MODE and the range pins pass two-flop synchronisers. DIN must be stable from the rising edge of UPDATE until 750 ns after its falling edge, and a pulse on UPDATE or CAL_START must span a rising clock edge with margin.

## Calibration

After reset the controller waits 20 us for the bias. CAL_START then runs two searches on channel A against VTGT, each step 1.5 us of settling and one comparator strobe:

1. The code is held at 48 (high range) or 64 (low range), and five steps set TRIM, most significant bit first from 16, so that OUTA meets VTGT.
2. Eight successive-approximation steps set the code.

A search takes 22.75 us (13 steps of 7 clocks). BUSY is high from the fourth clock after CAL_START until CAL_DONE. A start in dual mode is refused with CAL_ERR, judged on the MODE pin and its register. CAL_ERR is also raised when the code search ends at 0 or 255, which is where a target outside the range ends. MODE, RANGE_A and host updates are held while BUSY is high, and the last update is applied when the search ends. RST_N aborts a search.

The product calibrates toward 0.30 V in the high range and 0.45 V in the low range.

## Electrical characteristics

The corners are those of the specification's sign-off:

| corner | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -20 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

Unless a line says otherwise, the figures come from one `.ci/run` in a clean clone of commit cb27927 (the README records it under Run times), with 10 pF on each output, IREF 10 uA and VTGT through 1 kOhm. Lines marked "20 seeds" give the worst of 20 mismatch seeds, and the others are single runs with no mismatch.

| parameter | conditions | tt | slow | fast | limit | source |
|---|---|---|---|---|---|---|
| high range, code 0 and code 255 | 8-bit, reset trim | 0.126, 0.866 V | 0.141, 0.912 V | 0.109, 0.823 V | | extracted, step |
| LSB, high range | 8-bit, reset trim | 2.90 mV | 3.02 mV | 2.80 mV | | extracted, step |
| low range, code 0 and code 255 | 8-bit, reset trim | 0.360, 0.546 V | 0.382, 0.575 V | 0.338, 0.517 V | | extracted, step |
| largest DNL, high range | 8-bit, untrimmed, 20 seeds | 0.39 LSB | 0.48 LSB | 0.53 LSB | 0.8 LSB | extracted, dnl |
| largest INL, high range | same runs | 0.82 LSB | 1.01 LSB | 1.22 LSB | | extracted, dnl |
| full-scale step, error at 1 us, rising and falling | high range, reset trim | 0.46, 0.35 mV | 0.75, 0.68 mV | 0.12, 0.42 mV | 1.5 mV | extracted, step |
| full-scale step, error at 2 us, rising and falling | low range, reset trim | 0.043, 0.055 mV | 0.066, 0.078 mV | 0.025, 0.035 mV | 0.4 mV (stretch) | extracted, step |
| error 1 us after a code step, whole circuit after calibration | supply ramp, search, then a code step | 0.147 LSB | 0.260 LSB | 0.157 LSB | 0.5 LSB | extracted, top |
| calibration error toward 0.30 V | high range, 20 seeds (cal bench, clean-clone CI run of commit 5f8dec6) | 3.18 mV | 2.78 mV | 4.40 mV | 8 mV | extracted, with the logic, cal |
| error before calibration, at code 48 | same runs, largest | 58.4 mV | 30.2 mV | 81.5 mV | | extracted, with the logic, cal |
| calibration error toward 0.45 V | low range, same runs | 1.85 mV | 2.14 mV | 2.39 mV | 8 mV | extracted, with the logic, cal |
| error before calibration, at code 64 | same runs, largest | 63.3 mV | 30.7 mV | 89.7 mV | | extracted, with the logic, cal |
| trims reached by the search, high range | same runs | 10 to 23 | 4 to 16 | 16 to 29 | | extracted, with the logic, cal |
| trims reached by the search, low range | same runs | 13 to 19 | 8 to 14 | 18 to 24 | | extracted, with the logic, cal |
| steps from the trim reached to the nearer end of 0 to 31 | both ranges, same runs, smallest | 8 | 4 | 2 | 2 (project row) | extracted, with the logic, cal |
| high range after calibration, code 0 | same runs, lowest to highest | 0.126 to 0.154 V | 0.131 to 0.158 V | 0.118 to 0.148 V | 0.14 V at most (project row, pending) | extracted, with the logic, cal |
| high range after calibration, code 255 | same runs | 0.916 to 1.047 V | 0.888 to 1.019 V | 0.933 to 1.065 V | 0.96 V at least (project row, pending) | extracted, with the logic, cal |
| low range after calibration, code 0 | same runs | 0.379 to 0.387 V | 0.381 to 0.386 V | 0.379 to 0.386 V | 0.39 V at most (project row) | extracted, with the logic, cal |
| low range after calibration, code 255 | same runs | 0.628 to 0.645 V | 0.621 to 0.644 V | 0.629 to 0.651 V | 0.61 V at least (project row) | extracted, with the logic, cal |
| crosstalk, settled shift of the other channel | dual mode, full-scale step, victim at codes 0 and 15 | 0.80 mV | 0.79 mV | 1.43 mV | 3 mV | extracted, xtalk |
| buffer phase margin, high range | both channels, codes 0, 128, 255 | 82.4 deg | 92.0 deg | 73.3 deg | 50 deg | extracted, loop |
| buffer phase margin, low range | same cases | 79.7 deg | 91.6 deg | 65.1 deg | 50 deg | extracted, loop |
| VG regulator phase margin | with the ladder buses | 65.7 deg | 68.1 deg | 62.9 deg | 50 deg | extracted, loop |
| supply current | dual mode, both channels stepping 14 to 15 at 1 MHz, comparator clocked, trim 23, controller estimate 22.2 uA added; high, low range (CI run of 5f8dec6) | 388.1, 396.1 uA | | | 400 uA | extracted, idd |
| supply current | 8-bit mode, same bench (CI run of 5f8dec6) | 344.7 uA | | | | extracted, idd |
| largest DNL, low range, own LSB | 8-bit, untrimmed, 20 seeds, no step backwards (tt, slow: make dnl-low on the tree of 0c2882a; fast: CI run of ea7da82) | 0.625 LSB | 0.771 LSB | 0.671 LSB | 0.8 LSB (fast, row) | extracted, dnl |
| largest INL, low range, own LSB | same runs | 1.49 LSB | 1.87 LSB | 1.42 LSB | | extracted, dnl |
| range change while running, recovery within half an LSB of the new range | codes 0 and 255, both directions (range_change, signoff sim at tt on the tree of ea7da82) | 0.63 us | | | | extracted, range_change |
| controller power | 4 MHz, default switching activity (CI run of 5f8dec6) | 26.65 uW | | | | estimate from the flow's power report, flow |
| bias start-up after the supply ramp | ramps of 100 us and 1 ms | 0 us | 0 us (also 20 seeds) | 0 us | 5 us | extracted, startup |
| model against transistors, worst of 256 codes | 8-bit, high range, reset trim | 0.151 LSB | 0.208 LSB | 0.294 LSB | 1 LSB | model and extracted, model |

The calibration lines come from the 60 runs of the cal bench in the clean-clone CI run of commit 5f8dec6, with the five-bit trim (reset value 10). After each search the bench loads codes 0 and 255 and reads OUTA with the trim that the search left. The low range covers 0.40 to 0.60 V with at least 2.9 mV more than the 10 mV asked at every seed. The high range does not: its calibrated ends spread by the ratio error between (1 + R_f/R_g) VG and I_L R_f, which is not yet cut (signoff/pending: ratio_error, trim_range). None of these errors contains device noise (signoff/pending: calibration_noise).

The supply-current bench runs at trim 23, the highest that the calibration reaches at tt over 20 seeds, in both ranges, and adds the flow's power estimate of the controller (26.65 uW over 1.2 V) as a fixed current; the controller itself is not simulated there. The other lines of the table above still come from the CI run of commit cb27927, before the low range changed; the README gives the figures of the later CI run.

Further runs with no mismatch on the same cells, made on a copy of commit cb27927 after the CI run (extracted ladder), with `signoff sim signoff/mistrim.toml cal --corner C --samples 0`, then `signoff sim benches/sweeps.toml step_calibrated --corner C --samples 0 --at trim_high=N --at trim_low=M` at the trims of that run, the commands of `make dnl-low`, `make comparator` and `make noise`, and the dnl bench with `--samples 0` at tt (the step_calibrated entry of `benches/sweeps.toml` was added after the CI run):

| parameter | conditions | tt | slow | fast | source |
|---|---|---|---|---|---|
| calibration result, high range | trim, code, error before and after | 14, 48, 35.1 and 1.91 mV | 7, 50, 14.2 and 0.43 mV | 15, 53, 57.2 and 0.32 mV | extracted, with the logic, cal |
| calibration result, low range | same | 12, 67, 43.4 and 0.23 mV | 7, 75, 19.7 and 0.24 mV | 15, 69, 67.1 and 0.68 mV | extracted, with the logic, cal |
| high range after calibration, code 0 and code 255 | 8-bit, those trims | 0.142, 0.973 V | 0.144, 0.935 V | 0.128, 0.954 V | extracted, step_calibrated |
| code 255 under VDD after calibration | same | 0.227 V | 0.145 V | 0.366 V | extracted, step_calibrated |
| full-scale step after calibration, rising and falling | high range, same | 0.54, 0.42 mV | 0.74, 0.69 mV | 0.14, 0.43 mV | extracted, step_calibrated |
| low range after calibration, code 0 and code 255 | 8-bit, those trims | 0.396, 0.600 V | 0.392, 0.589 V | 0.393, 0.600 V | extracted, step_calibrated |
| largest DNL and INL, low range | 8-bit, reset trim, in the low range's own LSB (0.70 to 0.76 mV) | 0.14, 0.30 LSB | 0.15, 0.38 LSB | 0.13, 0.38 LSB | extracted, dnl with `--at low_range=1` |
| largest DNL and INL, high range | 8-bit, reset trim | 0.074, 0.170 LSB | | | extracted, dnl |
| comparator offset at 0.30 V and 0.45 V | VIN behind buffer A, VTGT through 1 kOhm; includes the kickback imbalance | -0.59, -0.53 mV | -0.53, -0.28 mV | -0.72, -0.84 mV | schematic, comparator (benches/sweeps.toml) |
| comparator decision delay, worst | | 51.8 ns | 64.9 ns | 52.8 ns | same runs |
| noise at OUTA and the comparator, 3 sigma | estimate from `.noise`, buffer and VG regulator with the comparator's integration window | 2.77 mV | 2.43 mV | 3.19 mV | schematic, noise (benches/sweeps.toml) |

The comparator's offset is VIN - VTGT where its decision turns, so a negative offset decides high with VIN a little below VTGT. The comparator and noise benches hold the blocks they name as schematics (no ladder). The noise figure is an estimate: ngspice's devices make no noise in transient, so none of the calibration errors above contains it. Added to the 20-seed calibration errors it would still leave them under 8 mV, but the calibration budget, which adds every term at its worst, does not close with it (signoff/pending, calibration_noise).

The step at the reset trim was also run at the crossings of the supply and temperature ranges (doc/crossings.md). At ff, 1.08 V and 85 C with rppd and MIM at wcs it misses, 2.20 mV on the rising edge, because code 255 sits 70 mV under VDD before calibration. After calibration the same step settles within 0.31 mV, and code 255 sits 94 mV under VDD there.

## Curves

![Transfer, DNL and INL at tt](linearity_tt.png)

Transfer, DNL and INL in the high range at tt with no mismatch (the dnl run of the table above). `doc/plot_linearity.py` makes it from the run's `dnl_codes.txt`.

![Full-scale step at tt](step_tt.png)

Full-scale high-range step at tt, 0 to 255 and back, with the error against the settled level and the 1.5 mV band (step bench of the CI run). `doc/plot_curves.py step` makes it from the run's `step_high.txt`.

![Loop gain at tt](loop_tt.png)

Loop gain and phase of buffer A in the high range at code 128, tt (loop bench of the CI run, case 2). `doc/plot_curves.py loop` makes it from the run's `loop_case2.txt`.

![Calibration at tt](cal_tt.png)

One calibration at tt with mismatch seed 1: the trim search and the code search toward 0.30 V in the high range, then a reset and the same toward 0.45 V in the low range (cal bench of the CI run). `doc/plot_curves.py cal` makes it from the run's `cal_trace.txt`.

![Drawn ladder core](ladder_layout.png)

The drawn ladder core, 203.7 um by 414.0 um (`layout/plot.py`).

## Behavioural model

`model/` holds the Verilog-A model of channel A (the ladder as a network of unit conductances, the buffer with its feedback network, the comparator, and the mirror's trim and range), compiled with OpenVAF. The block runs and the fit are in `mistrim/model_runs.py`. The `model` bench fits the model at each corner in the same run and compares it with the transistors over all 256 codes, and the search bench fits it the same way before it runs the controller against it (notes on the model and on the search bench). Fitted at tt, the buffer's gain is 103 dB, its bandwidth in the feedback network 1.15 MHz and its output range 0.032 to 1.183 V (`signoff sim signoff/mistrim.toml model --corner tt`, schematic blocks). The five trim bits deliver 0.99, 1.97, 3.94, 7.85 and 15.70 steps of 1/64 at tt against 1, 2, 4, 8 and 16 drawn, 1.00, 2.00, 3.96, 7.84 and 15.68 at slow and 0.97, 1.95, 3.91, 7.83 and 15.66 at fast (the mirror's block runs of the model bench, CI run of 5f8dec6), so the smallest step is 0.95, 0.88 and 1.00 of a step and the trim spans 30.3 to 30.5 of its 31 drawn steps.

## Not covered

- The ladder's wire resistance is not extracted on its final routing. One run on an earlier routing gave 0.18 LSB of ladder DNL at fast.
- The buffer's share of the DNL is over its 0.25 LSB budget (0.42, 0.55 and 0.75 LSB worst of 20 seeds at tt, slow and fast in the CI run), while the DNL row holds.
- The model's INL over 200 mismatch draws is not measured.
- Every block but the ladder is simulated as a schematic with estimated wire loads. No other block is drawn.
