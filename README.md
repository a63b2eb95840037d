# MISTRIM

MISTRIM is a reconfigurable trim DAC for the column readout of an image sensor, in IHP SG13G2.
A mode pin makes it one 8-bit voltage DAC or two independent 4-bit DACs. It sets column bias
and black level into 10 pF column lines, and at power-up it calibrates its output against a
target voltage from the bench.

The conversion is linear current division in an M-2M ladder of `sg13_lv_nmos` units, after
Bult and Geelen ("An Inherently Linear and Compact MOST-Only Current-Division Technique", IEEE
Journal of Solid-State Circuits, December 1992) and the reconfigurable converter of "A
Field-Programmable Mixed-Analog-Digital Array" (chapter 4). A split switch in the middle of
the ladder divides it into two 4-bit ladders.

```
            IREF (10 uA out)                                 VTGT (through up to 1 kOhm)
               |                                               |
          +----v-----+   I_L, trimmed    +---------+   bus A   +----------+  OUTA      |
          |  mirror  |------------------>|         |---------->| buffer A |-----+------+---> comparator --> DEC
          |   trim   |------------------>|  M-2M   |   bus B   +----------+     |       |
          | 17/16    |   second source   | ladder  |---------->| buffer B |--> OUTB     |
          +----------+                   | + split |           +----------+            |
               | IVG                     +---------+  dump bus       ^ fbnet A, B       |
          +----v-----+                        |                      | (R_f, R_g, C_f)  |
          |  vgref   |<-----------------------+---- VG (0.12 V) -----+                  |
          +----------+                                                                 |
                         CODE, TRIM, MODE, RANGE  +--------------+  STROBE             |
          drivers <-------------------------------|  controller  |<--------------------+
          (make-before-break)                     |  (RTL, 4 MHz)|
                                                  +--------------+
```

The ladder steers each leg's current to its channel's output bus or to the shared virtual
ground VG. The output bus is the inverting input of a two-stage Miller transimpedance buffer
whose non-inverting input is VG, so both buses sit at one potential and the division stays
linear. The buffer's rppd network gives V_OUT = (1 + R_f/R_g) VG - R_f I_BUS. Every voltage
of that transfer is a mirror current times an rppd resistance, so a 5-bit range trim on the
mirror removes the resistor's spread. The ladder current is the same in both output ranges.
The range pin switches the feedback network (R_f 26.8 kOhm and R_g 3.87 kOhm in the high range,
8.10 kOhm and 1.94 kOhm in the low range) and turns the buffer's class-A sink off in the low
range, where the network itself pulls current out of the output (note on the low range).

The ladder's units are thin-oxide devices, whose gates conduct a small current into their
channels. The unit gates therefore sit on VGL, about 0.82 V, set by a diode-connected replica
of a twelfth of a unit fed with 5 uA, so that I_L is half a unit's saturation current at every
corner. The switches and the drivers' last stage run from VSW, one pMOS VGS above VGL or at
VDD where that is lower, made by a flipped voltage follower. Every leg has a leakage twin that
draws the leg's gate current and steers it to the other bus, so the output bus carries the
same excess at every code.

## Layout

The ladder core is drawn (`layout/ladder.py`, gdstk, `make layout` writes
`build/gds/ladder.gds`). The units sit in a 7 by 5 common-centroid array with the replica at
its centre and a ring of dummy units, and the switches, series dummies and twins are placed
in rows below it. The nets that carry leg current run on wide tracks and trunks of Metal2 to
Metal4. The cell is 203.7 um by 414.0 um. Its own configuration, `signoff/ladder.toml`, takes
it through the kit's KLayout DRC, LVS and a capacitance-only extraction, runs its bench at
three corners and plants a layout fault (the note on the drawn ladder has the details). The
other blocks are still schematics.

![Drawn ladder core](doc/ladder_layout.png)

`layout/plot.py` generates the picture from the GDS (`make layout-plot`).

## Results

No figure below is signed off. Every transistor row is simulated with the drawn ladder,
extracted with capacitance only, and with every other block as a schematic with estimated
wire loads. `signoff` words such rows "met on the schematic", while its notes list the
blocks simulated from their SPICE netlists, and the ladder is not among them. The ladder's
wire resistance is not extracted. The datasheet (`doc/datasheet.md`) gives the
characteristics of both ranges and both modes, with the run and source of every figure.

The figures in the first table come from the release run `signoff run signoff/mistrim.toml
--release` in a clean clone of commit 73a6948 (below), whose cells and benches are those of the
CI run recorded under Run times. Rows with 20 mismatch seeds give the worst seed at each corner,
and the other rows are single runs with no mismatch. The model rows compare the Verilog-A model
with the transistors (model and extracted), and the logic rows come from Icarus, d_cosim and
the stock flow.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| whole circuit, error 1 us after an 8-bit code step | 0.5 LSB | 0.147 | 0.261 | 0.158 | top | met |
| largest DNL, 8-bit high range, untrimmed, worst of 20 seeds | 0.8 LSB | 0.397 | 0.480 | 0.527 | dnl | met |
| largest INL, same runs | | 0.83 | 1.01 | 1.22 | dnl | printed |
| buffer's share of the DNL, worst of 20 seeds (estimate) | 0.25 LSB budget | 0.42 | 0.55 | 0.75 | dnl | over budget, pending |
| full-scale high-range step, error at 1 us | 1.5 mV | 0.46 | 0.75 | 0.42 | step | met |
| calibration error, high range (0.30 V), worst of 20 seeds | 8 mV | 2.87 | 2.91 | 3.71 | cal | met |
| calibration error, low range (0.45 V), worst of 20 seeds | 8 mV | 1.84 | 2.23 | 1.60 | cal | met |
| dual-mode crosstalk, victim at codes 0 and 15 | 3 mV | 0.80 | 0.79 | 1.43 | xtalk | met |
| buffer phase margin, high range | 50 deg | 82.4 | 92.0 | 73.3 | loop | met |
| buffer phase margin, low range | 50 deg | 79.7 | 91.6 | 65.1 | loop | met |
| VG regulator phase margin | 50 deg | 65.7 | 68.1 | 62.9 | loop | met |
| supply current, dual mode, both channels 14 to 15 at 1 MHz, reset trim, no controller | 400 uA | 341.4 | | | idd | met |
| model against transistors, worst of 256 codes | 1 LSB | 0.166 | 0.223 | 0.144 | model | met |
| low-range step, error at 2 us (stretch) | 0.4 mV | 0.055 | 0.078 | 0.035 | step | met |
| model INL over 200 mismatch draws (stretch) | 1 LSB | 1.13 | 1.42 | 1.12 | model_inl | missed, stretch |
| search bench around the model fitted in the same run, failed cases | 0 | 0 | 0 | 0 | search_tb | met |
| unknown outputs after reset (Icarus) | 0 | 0 | | | reset_tb | met |
| flow: routing and antenna violations | 0 | 0 | | | flow | met |
| flow: setup and hold slack with a 5 % derate | 0 ns | | 23.92, 0.30 | 24.58, 0.10 | flow | met |
| bias start-up after the supply ramp, also 20 seeds at slow | 5 us | 0 | 0 | 0 | startup | met |
| ILA after start-up | 22 uA min | 27.7 | 26.4 | 29.4 | startup | met |
| current left in the start-up diode | 2 nA | 0.012 | 0.0002 | 0.46 | startup | met |
| switch rail phase margin (loop open at tt and slow) | 55 deg | | | 66.3 | swrail_loop | met |
| switch rail recovery after a full-scale code edge | 200 ns | 42 | 36 | 121 | swrail_loop | met |
| switch rail droop after a full-scale code edge (stretch) | 100 mV | 115 | 86 | 150 | swrail_loop | missed, stretch |
| drawn ladder alone, largest DNL, no mismatch | 0.10 LSB | 0.012 | 0.011 | 0.029 | ladder_drawn | met |

The calibration errors in mV are |OUTA - VTGT|. The flow runs once and reads its slack at
the slow and fast corners itself, so those two columns hold setup and hold slack in ns. The
last row is the ladder's own configuration, with the drawn ladder between bench sources. The
start-up, switch-rail and drawn-ladder rows are the project's own. The flow's power report
gave the controller 19.4 uW at 4 MHz with default switching activity in that run (26.65 uW
with the five-bit trim), an estimate that the supply-current bench adds as a fixed current.

The runs at the crossings of the supply and temperature ranges are in `doc/crossings.md`,
made on the final cells. At ff, 1.08 V, 85 C with rppd and MIM at wcs the untrimmed
full-scale step misses its limit (2.20 mV, 0.31 mV after calibration) and the calibrated top
code has 94 mV of headroom, 6 mV short of 0.1 V. The buffer's output pMOS went back to
0.5 um after the first run of the crossings on these cells showed that the 1 um device of the
gain mend slowed the calibrated steps at both fast crossings past the settling row (note on
the output pMOS length).

The noise estimate does not fit the calibration budget, the buffer's share of the DNL is over
its budget after three attempts (the last a chopped first stage, tried in a scratch copy and
not adopted), and the ladder's DNL with wire resistance is not measured on its final routing.
These stand in `signoff/pending` with the model's INL over mismatch draws, a stretch row that
misses 1 LSB with the buffer's offset as its largest contributor (note on the model INL).

### Low range

The low range now runs at the high range's ladder current (note on the low range). In the CI run
of commit ea7da82 (clean clone, extracted ladder, other blocks schematic): the low range's
largest DNL over 20 seeds at fast is 0.671 LSB in its own LSB with no step backwards (rows
`dnl_low` and `dnl_low_backward`, limit 0.8 LSB and 0), and its INL up to 1.42 LSB; the supply
current at trim 15 with the controller's estimate is 376.5 uA in the high range and 379.9 uA in
the low range (row 379.9 uA against 400 uA); pm_low is 75.6, 86.1 and 62.9 deg; settle_low
0.026, 0.033 and 0.019 mV; the crosstalk with both channels low 0.57, 0.58 and 0.98 mV. The
runs of `make dnl-low`, made on the working tree that became commit 0c2882a, gave 0.625 LSB at tt
and 0.771 LSB at slow over 20 seeds, no step backwards, INL up to 1.49 and 1.87 LSB.

In the same CI run the high range's largest DNL over 20 seeds rose to 0.635, 0.770 and 0.649 LSB
at tt, slow and fast (0.397, 0.480 and 0.527 LSB in the release run above), still under 0.8 LSB,
with sample 15 the worst at tt and slow. The new devices in the buffer, network and mirror change
the order in which the kit's mismatch draws are handed out, so every seed's draw changed, and the
buffer's share printed by the bench stays at 0.39, 0.48 and 0.70 LSB. Whether the rise is only
that reshuffle or also the mirror's change was not looked into; the margin at slow is 0.03 LSB.

### Five-bit trim

The range trim now has five bits, I_T = IREF (48 + TRIM)/64 with every share built from one unit
finger, and the reset value is 10 (note on the trim steps). In the clean-clone CI run of commit
5f8dec6 (extracted ladder, other blocks schematic, 20 seeds at each corner) the searches ended at
trims 10 to 23, 4 to 16 and 16 to 29 in the high range and 13 to 19, 8 to 14 and 18 to 24 in the
low range at tt, slow and fast, so the trim stays at least 2 steps inside 0 to 31 (row
`trim_margin`). The calibration errors were at most 3.18, 2.78 and 4.40 mV in the high range and
1.85, 2.14 and 2.39 mV in the low range. After each search the cal bench loads codes 0 and 255:
the low range then covers 0.379 to 0.651 V at every seed (rows `cal_code0_low` and
`cal_code255_low`), while the high range's code 0 reaches 0.158 V and its code 255 falls to
0.888 V at slow, so those two rows stand in `signoff/pending` behind the ratio error. The supply
bench runs at trim 23, the highest that the calibration reaches at tt, with the controller's
26.65 uW from the flow added as 22.2 uA: 388.1 uA in the high range, 396.1 uA in the low range
and 344.7 uA in 8-bit mode, after the trim's nMOS reference went down to 5 uA and the VG
regulator's standing current to 9.6 uA (note on the supply current at the highest trim). The
low-range DNL runs hold each code 1.25 us since that change. In the same run the model agreed
with the transistors within 0.163, 0.217 and 0.154 LSB at tt, slow and fast, and the search bench's 20 cases passed
at each corner with the model's five fitted trim weights.

### Release run

`signoff run signoff/mistrim.toml --release` ran once in a clean clone of commit 73a6948 beside
the shared files, in 4329 s (other work shared the machine for most of it). Its spec check
passed 25 of 25 items in 3198 s, with the two stretch misses above noted, and its fault check
caught 3 of 5 faults in 1130 s. A release admits no open item, so the two driver faults that
stand in the pending list failed it, and its last line was:

    SIGNOFF FAIL mistrim (not signed off): 2 passed; failed: faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals

It listed as failed `driver_bit5_inputs_exchanged` and `driver_bit1_exchanged` (no item of
spec:model_agreement went from pass to fail, because the model bench withholds its figure when
the faulty staircase is still moving), as passed the lock and spec checks, and as not applicable
the Liberty checks (logic, liberty, arcs, reference), the rebuilt view and the goals. MISTRIM is
not released: besides the two faults, `signoff/pending` still holds rows that are unmet or not
built.

## Model, search and controller

The Verilog-A model of channel A (`model/`, compiled with OpenVAF) holds the ladder as a network
of unit conductances, buffer A with its feedback network, the comparator, and the mirror's
trim and range. Its block runs and fit are product code (`mistrim/model_runs.py`), so every
bench that uses the model fits it at its own corner in the same run, on the cells that signoff
gives that run. The `model` bench compares it with the transistors over all 256 codes (note on
the model). The search's self-checking bench (`search_tb`) runs at tt, slow and fast and runs
the controller through d_cosim around the model fitted in its run (note on the search bench).
The `model_inl` bench takes the unit, buffer-offset and comparator-offset spreads from block
runs on the kit's mismatch sections and draws the model 200 times (note on the model INL). The
controller refuses a start on its MODE pin, synchronises its host pins and releases reset on
the clock (note on the controller synchronisers). It goes through the kit's stock OpenROAD flow
(`flow/`, `make flow`), and the `flow` bench reads its violations and its slack at the slow and
fast corners with a 5 % derate (note on the controller's stock flow).

Six planted faults, each a patch applied to a copy, are [[fault]] entries:

| fault | row | result |
|---|---|---|
| a quarter of the Miller capacitor | pm_low | caught |
| a cal_code that reset does not clear | reset_test | caught |
| the twin switches of bits 7 to 4 drawn on exchanged gate lines | LVS of the ladder's configuration | caught |
| one side of the comparator's input pair a finger short | search_bench, through the model's fitted offset | caught at every corner |
| bit 1's driver outputs exchanged | model_agreement | listed miss |
| bit 5's driver inputs exchanged | model_agreement | listed miss |

The drivers are in none of the model's block runs, so the model does not follow the two driver
faults, but under both the transistor staircase is still moving when it is read at one corner
or more, the model bench withholds its figure there, and signoff counts no catch. Both stand in
`signoff/pending` as listed misses.

![Transfer, DNL and INL at tt](doc/linearity_tt.png)

The plot shows one run of the `dnl` bench at tt on the extracted ladder, with no mismatch
and the range trim at its reset value (commit cb27927). `doc/plot_linearity.py` generates
it from the bench's `dnl_codes.txt` (it needs matplotlib). The datasheet has the step, loop
gain and calibration curves.

## Set-up and use

Two commands run everything on a fresh machine of this project's kind, from the project's
root:

```
make top     # builds the controller for ngspice and runs the whole-circuit bench at the typical corner
make test    # the Python tests (pytest) and the controller's Icarus testbenches
```

The project needs the machine's tools: ngspice 45 with its d_cosim and ivlng libraries,
Icarus Verilog, OpenVAF, Python 3 with pytest and gdstk (the layout target installs gdstk
where it is missing), Magic, netgen and KLayout for the ladder's checks, Yosys, OpenROAD and
the stock OpenROAD flow scripts under `FLOW_HOME` for the controller, the IHP SG13G2 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`make signoff` runs every configuration in `signoff/` whole, as CI does (`.ci/run`).
`make gmid` writes the gm/ID tables to `build/gmid/`, `make model` compiles the Verilog-A
model, and `make flow` takes the controller through the stock flow into `build/flow/`. The benches kept outside CI run with
`make crossings` (the crossings of the supply and temperature ranges), `make noise`,
`make comparator` and `make dnl-low` (the low range's DNL with no mismatch).

## Repository

| folder | content |
|---|---|
| `cells/` | one block a file, hand-written SPICE (`mistrim.spice` is the top level) |
| `benches/` | ngspice decks, one for each row of the specification |
| `rtl/`, `tb/`, `mk/` | the controller in SystemVerilog, its Icarus testbenches, its make rules |
| `model/` | the Verilog-A model |
| `flow/` | the controller's stock OpenROAD flow, its constraints and the flow bench |
| `mistrim/`, `tests/` | linearity, gm/ID, the model's block runs, fit and mismatch draws, with their tests, test cases and planted faults |
| `layout/` | the gdstk script of the ladder core and the script of its picture |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review, design notes and plots |

## Run times

The last CI run (`.ci/run` in a clean clone of commit ec442a9 beside the shared documents, with
an empty HOME, on this machine's 8 cores) took 2543 s and exited with 0. The ladder's
configuration gave SIGNOFF PASS. The main configuration gave SIGNOFF OPEN: the lock check
passed, the spec check passed 30 of its 32 items in 2009 s, the two others being the pending
rows on the high range's codes 0 and 255 after calibration, and the fault check caught three of
its five faults in 515 s, the two listed driver faults being the ones it did not catch. The 72
Python tests and both Icarus testbenches passed.

CPU minutes of each bench in that run, each run taken as the newest file in its run folder less
the oldest (links left out).

| bench | runs | CPU minutes | minutes a run |
|---|---|---|---|
| cal (both ranges, codes 0 and 255 after each search) | 60 | 103.1 | 1.72 |
| dnl (60 high range, 20 low range at fast) | 80 | 94.4 | 1.18 |
| startup | 23 | 14.6 | 0.63 |
| loop | 3 | 8.3 | 2.76 |
| xtalk (both ranges) | 3 | 7.8 | 2.61 |
| model_inl | 3 | 7.3 | 2.42 |
| top | 3 | 6.0 | 2.01 |
| model | 3 | 6.0 | 2.00 |
| swrail_loop | 3 | 4.4 | 1.47 |
| search_tb | 3 | 4.2 | 1.39 |
| idd (both ranges and 8-bit mode) | 1 | 3.9 | 3.88 |
| flow | 1 | 3.0 | 3.01 |
| step | 3 | 2.3 | 0.76 |
| reset_tb | 1 | 0.0 | 0.01 |
| all | 190 | 265.3 | |

The fault check runs each fault's row at the three corners, two at a time for each fault. Its
longest pole is the Miller fault's loop bench at tt and then fast.

The figures of the earlier CI runs, made before the benches were made faster, are in the git
history of this file.
