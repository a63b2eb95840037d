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

The output is V_OUT = (1 + R_f/R_g) VG - R_f I_BUS, with VG at 0.110 V at tt (the model bench's buffer block run in the clean-clone CI run of commit f864497, schematic). Every voltage of that transfer is a mirror current times an rppd resistance, so the 5-bit range trim on the mirror (TRIM, ladder current IREF (48 + TRIM)/64, reset value 10) removes the resistor's spread. The ladder current is the same in both ranges, and the range pin switches the feedback network. After calibration the low range's ends lie outside its span, to leave room for the calibration: over 20 seeds code 0 sits at 0.380 to 0.387 V and code 255 at 0.630 to 0.640 V (table below). In the low range the network pulls at least 32 uA out of the output at every code (worked from the network's resistors and VG in the note on the low range, not simulated), so the buffer's class-A sink is off there. In dual mode each 4-bit ladder gets 17/16 of the ladder current, so that code 0 still reaches the bottom of both ranges.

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

Every figure of the table comes from one `.ci/run` in a clean clone of commit f864497, whose cells are the delivered ones (the README records it under Run times), with 10 pF on each output, IREF 10 uA and VTGT through 1 kOhm. Lines marked "20 seeds" give the worst of 20 mismatch seeds, and the others are single runs with no mismatch. A blank cell is a corner that the run does not simulate for that line.

| parameter | conditions | tt | slow | fast | limit | source |
|---|---|---|---|---|---|---|
| high range, code 0 and code 255 | 8-bit, reset trim | 0.127, 0.869 V | 0.139, 0.944 V | 0.115, 0.792 V | | extracted, step |
| LSB, high range | 8-bit, reset trim | 2.91 mV | 3.16 mV | 2.65 mV | | extracted, step |
| low range, code 0 and code 255 | 8-bit, reset trim | 0.343, 0.567 V | 0.372, 0.616 V | 0.313, 0.518 V | | extracted, step |
| largest DNL, high range | 8-bit, untrimmed, 20 seeds | 0.52 LSB | 0.65 LSB | 0.65 LSB | 0.8 LSB | extracted, dnl |
| largest INL, high range | same runs | 1.32 LSB | 1.66 LSB | 1.02 LSB | | extracted, dnl |
| largest DNL, low range, own LSB | 8-bit, untrimmed, 20 seeds, no step backwards | | | 0.57 LSB | 0.8 LSB | extracted, dnl |
| largest INL, low range, own LSB | same runs | | | 1.00 LSB | | extracted, dnl |
| full-scale step, error at 1 us, rising and falling | high range, reset trim | 0.09, 0.06 mV | 0.45, 0.42 mV | 0.06, 0.28 mV | 1.5 mV | extracted, step |
| full-scale step, error at 2 us, rising and falling | low range, reset trim | 0.015, 0.020 mV | 0.019, 0.023 mV | 0.008, 0.015 mV | 0.4 mV (stretch) | extracted, step |
| error 1 us after a code step, whole circuit after calibration | supply ramp, search, then a code step | 0.030 LSB | 0.155 LSB | 0.026 LSB | 0.5 LSB | extracted, with the logic, top |
| error 1 us after a host step to or from code 255 after calibration | 8-bit high range, 20 seeds, at ff, 1.08 V, 85 C, rppd and MIM bcs (fast column; configuration signoff/fast_low_supply.toml) | | | 0.152 LSB | 0.5 LSB | extracted, with the logic, cal_step |
| calibration error toward 0.30 V | high range, 20 seeds | 4.42 mV | 3.22 mV | 3.80 mV | 8 mV | extracted, with the logic, cal |
| error before calibration, at code 48 | same runs, largest | 46.4 mV | 23.1 mV | 72.9 mV | | extracted, with the logic, cal |
| calibration error toward 0.45 V | low range, same runs | 1.53 mV | 1.25 mV | 1.81 mV | 8 mV | extracted, with the logic, cal |
| error before calibration, at code 64 | same runs, largest | 60.9 mV | 28.3 mV | 95.4 mV | | extracted, with the logic, cal |
| trims reached by the search, high range | same runs | 14 to 20 | 8 to 14 | 20 to 27 | | extracted, with the logic, cal |
| trims reached by the search, low range | same runs | 15 to 19 | 10 to 13 | 21 to 25 | | extracted, with the logic, cal |
| steps from the trim reached to the nearer end of 0 to 31 | both ranges, same runs, fewest | 11 | 8 | 4 | 2 (project row) | extracted, with the logic, cal |
| high range after calibration, code 0 | same runs, lowest to highest | 0.137 to 0.148 V | 0.137 to 0.147 V | 0.138 to 0.148 V | 0.14 V at most (project row, pending) | extracted, with the logic, cal |
| high range after calibration, code 255 | same runs | 0.943 to 0.994 V | 0.927 to 0.985 V | 0.943 to 0.998 V | 0.96 V at least (project row, pending) | extracted, with the logic, cal |
| low range after calibration, code 0 | same runs | 0.381 to 0.387 V | 0.380 to 0.387 V | 0.382 to 0.387 V | 0.39 V at most (project row) | extracted, with the logic, cal |
| low range after calibration, code 255 | same runs | 0.630 to 0.640 V | 0.630 to 0.640 V | 0.630 to 0.639 V | 0.61 V at least (project row) | extracted, with the logic, cal |
| crosstalk, settled shift of the other channel | dual mode, full-scale step on one channel, victim at codes 0 and 15, both ranges; settled shift only, the victim is disturbed while the step settles | 0.19 mV | 0.17 mV | 0.59 mV | 3 mV | extracted, xtalk |
| buffer phase margin, high range | both channels, codes 0, 128, 255 | 79.6 deg | 90.9 deg | 70.2 deg | 50 deg | extracted, loop |
| buffer phase margin, low range | same cases | 71.8 deg | 84.0 deg | 57.7 deg | 50 deg | extracted, loop |
| VG regulator phase margin | with the ladder buses | 62.2 deg | 66.9 deg | 56.6 deg | 50 deg | extracted, loop |
| supply current, high and low range | dual mode, both channels stepping 14 to 15 at 1 MHz, comparator clocked, trim 23, controller estimate 22.2 uA added | 384.6, 391.7 uA | | | 400 uA | extracted, idd |
| supply current, 8-bit mode | same bench | 341.7 uA | | | | extracted, idd |
| controller power | 4 MHz, default switching activity | 26.65 uW | | | | estimate from the flow's power report, flow |
| bias start-up after the supply ramp | ramps of 100 us and 1 ms | 0 us | 0 us (also 20 seeds) | 0 us | 5 us | extracted, startup |
| model against transistors, worst of 256 codes | 8-bit, high range, reset trim | 0.177 LSB | 0.230 LSB | 0.356 LSB | 1 LSB | model and extracted, model |

After each search the cal bench loads codes 0 and 255 and reads OUTA with the trim that the search left. The low range covers 0.40 to 0.60 V with at least 12 mV to spare at every seed. The high range does not: its calibrated ends spread by the ratio error between (1 + R_f/R_g) VG and I_L R_f, which is not yet cut to its budget (signoff/pending: ratio_error, trim_range). None of these errors contains device noise (signoff/pending: calibration_noise).

The supply-current bench runs at trim 23, above the highest trim that the calibration reaches at tt over 20 seeds (20), in both ranges, and adds the flow's power estimate of the controller (26.65 uW over 1.2 V) as a fixed current; the controller itself is not simulated there.

The crosstalk line is the settled shift: the victim's level after the other channel's full-scale step has settled, against its level before. The other channel is disturbed while a step settles; the xtalk bench reads the victim only before the step and after it has settled, so that transient is neither in the figure nor measured here. The two 4-bit outputs are independent in their settled levels, not during each other's steps.

Outside CI, on the cells of commit 3eb5cc6 (schematic blocks, no ladder, no mismatch; not run again since buffer A's output pMOS and Miller capacitor changed), `make comparator` gave comparator offsets of -0.59 and -0.28 mV at tt, -0.41 and -0.16 mV at slow and -0.72 and -0.34 mV at fast at 0.30 V and 0.45 V, with VIN behind buffer A and VTGT through 1 kOhm, kickback imbalance included, and a worst decision delay of 45.4, 53.3 and 52.8 ns. `make noise` gave a noise estimate from `.noise` at OUTA and the comparator, with the comparator's integration window, of 2.42, 2.12 and 2.80 mV at 3 sigma. A negative offset decides high with VIN a little below VTGT. ngspice's devices make no noise in transient, so none of the calibration errors above contains that noise, and the calibration budget, which adds every term at its worst, does not close with it (signoff/pending, calibration_noise).

The runs at the crossings of the supply and temperature ranges, on the cells and benches of commit f864497, are in doc/crossings.md, and every figure there meets its row. With no mismatch the calibrated code 255 sits at least 104 mV under VDD at every corner with a 1.08 V supply. Over 20 mismatch seeds at each of those corners every seed's host steps to and from code 255 after calibration settle within 0.311 LSB, and the worst seed's code 255 sits 84 to 99 mV under VDD.

### Temperature after calibration

The calibration runs at power-up only, so its trim is held when the temperature moves. At a held trim the whole output scale follows the rppd resistors (+1.8 % from -20 to 85 C) and the VG reference source against the ladder sources (about +0.6 %; scratch operating points of the IP at ss and ff, schematic, no mismatch). From a search at -20 C and 1.08 V to host steps at 85 C code 255 rises by 2.3 % (ff, rppd and MIM bcs) and 2.6 % (slow corner) with no mismatch, and by 1.6 to 3.6 % over 20 seeds. Every seed's steps to and from code 255 at 85 C still settle within 0.5 LSB: 0.389 LSB at worst at slow and 0.159 LSB at ff with bcs, with code 255 at most 1.029 V (`make held-trim` on commit f864497, extracted ladder, logic through d_cosim). A search at 85 C followed by steps at -20 C lowers code 255 by about 2.3 % (0.057 and 0.144 LSB at ff, 1.08 V with bcs and wcs, no mismatch).

## Curves

![Transfer, DNL and INL at tt](linearity_tt.png)

Transfer, DNL and INL in the high range at tt with no mismatch and the reset trim (`signoff sim signoff/mistrim.toml dnl --corner tt --samples 0` on commit f864497, outside CI, extracted ladder): largest DNL 0.065 LSB, INL 0.160 LSB. `doc/plot_linearity.py` makes it from the run's `dnl_codes.txt`.

![Full-scale step at tt](step_tt.png)

Full-scale high-range step at tt, 0 to 255 and back, with the error against the settled level and the 1.5 mV band (step bench of the CI run of f864497, extracted ladder). `doc/plot_curves.py step` makes it from the run's `step_high.txt`.

![Loop gain at tt](loop_tt.png)

Loop gain and phase of buffer A in the high range at code 128, tt (loop bench of the CI run of f864497, case 2, extracted ladder). `doc/plot_curves.py loop` makes it from the run's `loop_case2.txt`.

![Calibration at tt](cal_tt.png)

One calibration at tt with mismatch seed 1: the trim search and the code search toward 0.30 V in the high range, then a reset and the same toward 0.45 V in the low range (cal bench of the CI run of f864497, extracted ladder, logic through d_cosim). `doc/plot_curves.py cal` makes it from the run's `cal_trace.txt`.

![Drawn ladder core](ladder_layout.png)

The drawn ladder core, 203.7 um by 414.0 um (`layout/plot.py`).

## Behavioural model

`model/` holds the Verilog-A model of channel A (the ladder as a network of unit conductances, the buffer with its feedback network, the comparator, and the mirror's trim and range), compiled with OpenVAF. The block runs and the fit are in `mistrim/model_runs.py`. The `model` bench fits the model at each corner in the same run and compares it with the transistors over all 256 codes, and the search bench fits it the same way before it runs the controller against it (notes on the model and on the search bench). In the CI run of f864497 (schematic block runs) the fitted buffer's gain is 96.0, 109.9 and 64.6 dB at tt, slow and fast, its bandwidth in the feedback network 1.25, 1.04 and 1.53 MHz, and its output range 0.032 to 1.194 V at tt. The five trim bits deliver 1.00, 1.99, 3.95, 7.84 and 15.69 steps of 1/64 at tt against 1, 2, 4, 8 and 16 drawn, 0.98, 1.96, 3.92, 7.84 and 15.69 at slow and 1.01, 2.00, 3.96, 7.81 and 15.61 at fast (the mirror's block runs of the model bench, same CI run), so the smallest step is 0.91, 0.98 and 0.83 of a step and the trim spans 30.4 to 30.5 of its 31 drawn steps.

## Not covered

- The ladder's wire resistance is not extracted on its final routing. One run on an earlier routing gave 0.18 LSB of ladder DNL at fast.
- The buffer's share of the DNL is over its 0.25 LSB budget (0.77, 1.08 and 1.04 LSB worst of 20 seeds at tt, slow and fast in the CI run of f864497), while the DNL row holds.
- The model's INL over 200 mismatch draws misses its 1 LSB stretch row (1.23, 1.50 and 1.58 LSB at tt, slow and fast in the same run).
- The high range's calibrated ends do not cover 0.15 to 0.95 V with the margin of their project rows at every seed, and at the worst seeds with a 1.08 V supply the calibrated code 255 sits 84 to 99 mV under VDD, short of the design review's 0.1 V at three corners, and 51 to 54 mV under VDD at 85 C after a search at -20 C (doc/crossings.md).
- Buffer A's DC gain at ff with a 1.08 V supply is 55.8 to 69.9 dB, under the plan's 80 dB (doc/crossings.md).
- Every block but the ladder is simulated as a schematic with estimated wire loads. No other block is drawn.
