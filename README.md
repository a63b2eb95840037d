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
          | trim, x4 |------------------>|  M-2M   |   bus B   +----------+     |       |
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
of that transfer is a mirror current times an rppd resistance, so a 4-bit range trim on the
mirror removes the resistor's spread.

## Results

No figure below is signed off.

Each figure below comes from the schematic, because no block is drawn yet. The rows that
name the extracted ladder therefore run on the schematic ladder. Except for the DNL, the
figures come from one run of `signoff run signoff/mistrim.toml` in a clean clone, as CI runs
it (SIGNOFF OPEN, with the unmet and unbuilt rows pending). The calibration rows give the
worst of 20 mismatch seeds at each corner; the other rows are single runs with no mismatch.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| whole circuit, error 1 us after an 8-bit code step | 0.5 LSB | 0.047 | 0.169 | 0.364 | top | met |
| largest DNL, 8-bit high range, untrimmed | 0.8 LSB | 1.88 | 0.13 | 16.9 | dnl | unmet, outside CI |
| full-scale high-range step, error at 1 us | 1.5 mV | 0.21 | 0.39 | 0.21 | step | met |
| calibration error, high range (0.30 V), worst of 20 seeds | 8 mV | 3.81 | 2.84 | 7.14 | cal | met |
| calibration error, low range (0.45 V), worst of 20 seeds | 8 mV | 1.82 | 1.60 | 6.66 | cal | met |
| error before calibration, high range, 20 seeds | | 12 to 66 | 4 to 42 | 70 to 126 | cal | printed |
| error before calibration, low range, 20 seeds | | 29 to 68 | 0.4 to 40 | 102 to 143 | cal | printed |
| dual-mode crosstalk | 3 mV | 0.79 | 0.84 | 1.27 | xtalk | met |
| buffer phase margin, high range | 50 deg | 68.2 | 73.4 | no figure | loop | unmet at fast |
| buffer phase margin, low range | 50 deg | 56.7 | 63.1 | 51.4 | loop | met |
| VG regulator phase margin | 50 deg | 64.6 | 65.9 | 65.1 | loop | met |
| supply current, dual mode, 1 MHz updates | 400 uA | 358 | | | idd | met |
| low-range step, error at 2 us (stretch) | 0.4 mV | 0.004 | 0.004 | 0.003 | step | met |
| unknown outputs after reset (Icarus) | 0 | 0 | | | reset_tb | met |

The calibration errors in mV are |OUTA - VTGT|. The high-range phase margins at tt and slow
come from single `signoff sim` runs of the `loop` bench, because CI withholds the row's figure
when one corner fails. The DNL figures come from single `signoff sim` runs of the `dnl` bench
with no mismatch. At fast the calibration errors come within 1.5 mV of their limit, because
the range trim reaches its top code there and the code search has to make up the rest.

Over the first five mismatch seeds at tt the DNL bench gave 1.80 to 2.18 LSB. One run of it
takes 5 to 9 minutes, so it runs outside CI (`make dnl`, configuration `benches/sweeps.toml`)
and its row stands in the pending list.
The DNL misses because the gate current of the thin-oxide ladder units adds an almost equal
current to every leg, which is large against the low bits. The same current pulls the
untrimmed code 0 down to 0.052 V at fast, where buffer A's loop cannot close. Both are
described in `doc/notes/ladder-gate-leakage.md`. The Verilog-A model, the search bench around
it, the controller's OpenROAD flow and the drawn ladder are not built yet. `signoff/pending`
lists every such item.

![Transfer, DNL and INL at tt](doc/linearity_tt.png)

The plot shows one run of the `dnl` bench at tt on the schematic, with no mismatch and the
range trim at its reset value. `doc/plot_linearity.py` generates it from the bench's
`dnl_codes.txt` (it needs matplotlib). The DNL dips at every carry of the low bits, the mark of
an equal excess current in each leg.

## Set-up and use

Two commands run everything on a fresh machine of this project's kind, from the project's
root:

```
make top     # builds the controller for ngspice and runs the whole-circuit bench at the typical corner
make test    # the Python tests (pytest) and the controller's Icarus testbenches
```

The project needs the machine's tools: ngspice 45 with its d_cosim and ivlng libraries,
Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`make signoff` runs every configuration in `signoff/` whole, as CI does (`.ci/run`).
`make gmid` writes the gm/ID tables to `build/gmid/`.

## Repository

| folder | content |
|---|---|
| `cells/` | one block a file, hand-written SPICE (`mistrim.spice` is the top level) |
| `benches/` | ngspice decks, one for each row of the specification |
| `rtl/`, `tb/`, `mk/` | the controller in SystemVerilog, its Icarus testbenches, its make rules |
| `mistrim/`, `tests/` | linearity and gm/ID code, with its tests and test cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes and plots |

## Run times

One calibration run at the slow corner (bench `cal`, both ranges on transistors with the
controller, 54.5 us of simulated time) took 184 s of wall time on this machine while other
simulations shared it. The whole-circuit bench `top` takes about 6 minutes at each corner, and
one run of the 256-code `dnl` bench 5 to 9 minutes. With 20 seeds at three corners, the
`dnl` row alone would need about 8 CPU-hours, so its bench runs outside CI. The `cal_high` and
`cal_low` rows (60 runs of the `cal` bench) take most of CI's time.

A whole CI run (`.ci/run` in a clean clone with an empty HOME, on this machine's 8 cores) took
1806 s, about 30 minutes, of which `signoff run` took 1578 s for the rows and 212 s for the
planted faults. Its last line was SIGNOFF OPEN: every failing item stands in the pending list.
