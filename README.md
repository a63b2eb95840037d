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
          |  vgref   |<-----------------------+---- VG (0.11 V) -----+                  |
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
channels. The unit gates therefore sit on VGL (0.821 V at tt in the dnl run with no mismatch on
commit f864497, extracted ladder), set by a diode-connected replica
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

Every figure in the table comes from one run: `.ci/run` in a clean clone of commit f864497,
recorded under Run times, whose cells are the delivered ones. Rows with 20 mismatch seeds
give the worst seed at each corner, and the other rows are single runs with no mismatch. The
model rows compare the Verilog-A model with the transistors (model and extracted), and the
logic rows come from Icarus, d_cosim and the stock flow.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| whole circuit, error 1 us after an 8-bit code step | 0.5 LSB | 0.030 | 0.155 | 0.026 | top | met |
| host steps to and from code 255 after calibration, error at 1 us, worst of 20 seeds, at ff, 1.08 V, 85 C, rppd and MIM bcs (fast column) | 0.5 LSB | | | 0.152 | cal_step | met |
| largest DNL, 8-bit high range, untrimmed, worst of 20 seeds | 0.8 LSB | 0.521 | 0.647 | 0.653 | dnl | met |
| largest INL, same runs | | 1.32 | 1.66 | 1.02 | dnl | printed |
| largest DNL, 8-bit low range in its own LSB, untrimmed, worst of 20 seeds, no step backwards | 0.8 LSB | | | 0.574 | dnl | met |
| buffer's share of the high-range DNL, worst of 20 seeds (estimate) | 0.25 LSB budget | 0.77 | 1.08 | 1.04 | dnl | over budget, pending |
| full-scale high-range step, error at 1 us | 1.5 mV | 0.09 | 0.45 | 0.28 | step | met |
| low-range step, error at 2 us (stretch) | 0.4 mV | 0.020 | 0.023 | 0.015 | step | met |
| calibration error, high range (0.30 V), worst of 20 seeds | 8 mV | 4.42 | 3.22 | 3.80 | cal | met |
| calibration error, low range (0.45 V), worst of 20 seeds | 8 mV | 1.53 | 1.25 | 1.81 | cal | met |
| steps from the trim reached to the nearer end of 0 to 31, fewest of 20 seeds | 2 | 11 | 8 | 4 | cal | met |
| high range after calibration, code 0, highest of 20 seeds | 0.14 V | 0.148 | 0.147 | 0.148 | cal | missed, pending |
| high range after calibration, code 255, lowest of 20 seeds | 0.96 V | 0.943 | 0.927 | 0.943 | cal | missed, pending |
| low range after calibration, code 0, highest of 20 seeds | 0.39 V | 0.387 | 0.387 | 0.387 | cal | met |
| low range after calibration, code 255, lowest of 20 seeds | 0.61 V | 0.630 | 0.630 | 0.630 | cal | met |
| dual-mode crosstalk, settled shift, victim at codes 0 and 15 | 3 mV | 0.19 | 0.17 | 0.59 | xtalk | met |
| buffer phase margin, high range | 50 deg | 79.6 | 90.9 | 70.2 | loop | met |
| buffer phase margin, low range | 50 deg | 71.8 | 84.0 | 57.7 | loop | met |
| VG regulator phase margin | 50 deg | 62.2 | 66.9 | 56.6 | loop | met |
| supply current, dual mode, both channels 14 to 15 at 1 MHz, trim 23, controller estimate added, low range | 400 uA | 391.7 | | | idd | met |
| model against transistors, worst of 256 codes | 1 LSB | 0.177 | 0.230 | 0.356 | model | met |
| model INL over 200 mismatch draws (stretch) | 1 LSB | 1.23 | 1.50 | 1.58 | model_inl | missed, stretch |
| search bench around the model fitted in the same run, failed cases | 0 | 0 | 0 | 0 | search_tb | met |
| unknown outputs after reset (Icarus) | 0 | 0 | | | reset_tb | met |
| flow: routing and antenna violations | 0 | 0 | | | flow | met |
| flow: setup and hold slack with a 5 % derate | 0 ns | | 23.97, 0.35 | 24.59, 0.12 | flow | met |
| bias start-up after the supply ramp, also 20 seeds at slow | 5 us | 0 | 0 | 0 | startup | met |
| ILA after start-up | 22 uA min | 27.8 | 27.6 | 28.0 | startup | met |
| current left in the start-up device | 2 nA | 0.000 | 0.000 | 0.003 | startup | met |
| switch rail phase margin (loop open at tt and slow) | 55 deg | | | 67.6 | swrail_loop | met |
| switch rail recovery after a full-scale code edge | 200 ns | 42 | 36 | 126 | swrail_loop | met |
| switch rail droop after a full-scale code edge (stretch) | 100 mV | 115 | 86 | 149 | swrail_loop | missed, stretch |
| drawn ladder alone, largest DNL, no mismatch | 0.10 LSB | 0.012 | 0.011 | 0.029 | ladder_drawn | met |

The calibration errors in mV are |OUTA - VTGT|. The host-step row is the project's own
configuration `signoff/fast_low_supply.toml`, whose one corner is the fast low-supply crossing.
The flow runs once and reads its slack at the slow and fast corners itself, so those two
columns hold setup and hold slack in ns. The last row is the ladder's own configuration, with
the drawn ladder between bench sources. The start-up, switch-rail, drawn-ladder, trim-margin,
calibrated-end and host-step rows are the project's own. In the same run the supply bench gave
384.6 uA in the high range and 341.7 uA in 8-bit mode, and the flow's power report gave the
controller 26.65 uW at 4 MHz with default switching activity, an estimate that the
supply-current bench adds as a fixed current (22.2 uA).

The high range's calibrated ends spread with the ratio error between (1 + R_f/R_g) VG and
I_L R_f, so code 0 and code 255 after calibration miss their project rows and stand in
`signoff/pending` (ratio_error, trim_range). The low range covers its span at every seed.

The runs at the crossings of the supply and temperature ranges are in `doc/crossings.md`,
made outside CI on the cells and benches of commit f864497: the bench runs of `make crossings`
with no mismatch, the host steps after calibration over 20 seeds at the other corners with a
1.08 V supply (`make calibrated-steps`), and the host steps at 85 C with the trim of a search
at -20 C and 1.08 V (`make held-trim`). Every figure there meets its row. Over 20 seeds the
worst seed's calibrated code 255 comes within 84 to 99 mV of VDD at the corners with a 1.08 V
supply, short of the design review's 0.1 V at three of them, and every seed's steps to and
from code 255 settle within 0.311 LSB. With the trim of the cold search held at 85 C, code 255
rises by 1.6 to 3.6 % and every seed's steps settle within 0.389 LSB (slow) and 0.159 LSB (ff
with rppd and MIM bcs); on the cells of commit 3eb5cc6 those steps missed with no mismatch
(note on the scale drift with temperature at a held trim).

The noise estimate does not fit the calibration budget, the buffer's share of the DNL is over
its budget after three attempts (the last a chopped first stage, tried in a scratch copy and
not adopted), and the ladder's DNL with wire resistance is not measured on its final routing.
These stand in `signoff/pending` with the model's INL over mismatch draws, a stretch row that
misses 1 LSB with the buffer's offset as its largest contributor (note on the model INL).

### Release run

No release run (`signoff run signoff/mistrim.toml --release`) has been made on the delivered
cells. A release admits no open item, so with the two driver faults and the rows that stand in
`signoff/pending` it cannot pass. MISTRIM is not released.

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
and the range trim at its reset value (`signoff sim signoff/mistrim.toml dnl --corner tt
--samples 0` on commit f864497, outside CI): largest DNL 0.065 LSB, INL 0.160 LSB.
`doc/plot_linearity.py` generates it from the bench's `dnl_codes.txt` (it needs matplotlib).
The datasheet has the step, loop gain and calibration curves.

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
`make comparator`, `make dnl-low` (the low range's DNL at tt and slow over the dnl row's 20
seeds), `make calibrated-steps` (host steps after calibration over 20 seeds at the corners
with a 1.08 V supply that CI does not run) and `make held-trim` (the search at -20 C and
1.08 V, then host steps at 85 C with its trim held, without mismatch and over 20 seeds).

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

The CI run of the delivered cells (`.ci/run` in a clean clone of commit f864497 beside the
shared documents, with an empty HOME, on this machine's 8 cores) took 3249 s and exited with 0.
The fast low-supply configuration gave SIGNOFF PASS (spec check 2 of 2 items in 219 s), and so
did the ladder's. The main configuration gave SIGNOFF OPEN: the lock check passed, the spec
check passed 30 of its 32 items in 2318 s, the two others being the pending rows on the high
range's codes 0 and 255 after calibration, and the fault check caught three of its five faults
in 688 s, the two listed driver faults being the ones it did not catch. The 72 Python tests and
both Icarus testbenches passed. CI sits about 6 minutes under its 60. Later commits changed
documents and the pending list only, and were not run through CI again.

CPU minutes of each bench in that run, each run taken as the newest file in its run folder less
the oldest (links left out).

| bench | runs | CPU minutes | minutes a run |
|---|---|---|---|
| cal (both ranges, codes 0 and 255 after each search) | 60 | 114.1 | 1.90 |
| dnl (60 high range, 20 low range at fast) | 80 | 108.4 | 1.36 |
| cal_step (fast low-supply configuration) | 20 | 24.4 | 1.22 |
| startup | 23 | 17.7 | 0.77 |
| loop | 3 | 11.7 | 3.89 |
| xtalk (both ranges) | 3 | 8.8 | 2.94 |
| model | 3 | 7.7 | 2.55 |
| model_inl | 3 | 7.4 | 2.46 |
| top | 3 | 7.0 | 2.32 |
| swrail_loop | 3 | 5.7 | 1.91 |
| idd (both ranges and 8-bit mode) | 1 | 5.5 | 5.50 |
| search_tb | 3 | 4.2 | 1.38 |
| flow | 1 | 3.4 | 3.38 |
| step | 3 | 3.0 | 1.01 |
| reset_tb | 1 | 0.0 | 0.01 |
| all | 210 | 329.0 | |

The fault check runs each fault's row at the three corners, two at a time for each fault. Its
longest pole is the Miller fault's loop bench at tt and then fast.

The figures of the earlier CI runs are in the git history of this file.
