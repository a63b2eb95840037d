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

No figure below is signed off. Every figure comes from the schematic (no block is drawn yet)
and names the bench and corner that made it.

RESULTS_TABLE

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

RUN_TIMES
