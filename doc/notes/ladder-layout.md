# Drawn ladder core

The ladder core is drawn by `layout/ladder.py` with gdstk into build/gds/ladder.gds, top cell `ladder`, and `make layout` rebuilds it. Every device of the `ladder` subcircuit is drawn with rectangles on the kit's layers, following the geometry of the kit's nmos, rhigh and ptap1 PCells. The script carries its own device table, written from the schematic, so LVS compares two independent descriptions. `layout/plot.py` writes doc/ladder_layout.png.

## Floorplan

The cell is 203.7 um by 414.0 um (84,445 um^2 as LVS reports it). From the top down it contains:

- the unit array, 9 columns by 7 rows of 9.6 um by 6.5 um units on an 8.2 um pitch, with one ring of dummy units around the inner 7 by 5 grid;
- two rows of leg switches, series dummies, the split switch and the termination switches;
- eight twin rows, one for each bit, each holding the twin's VGL part, its VSW part, its rhigh and its switches.

Every row has a routing channel below it, with one Metal2 track for each net that the row uses and a ptap strip to VSS at the bottom. Each terminal drops on Metal1 to its net's track. Nets used in more than one row, and every port, continue on a vertical Metal3 trunk in a field to the right of the rows, where each port is labelled on Metal3. VSS is the ptap strips and the ptap ring around the cell, labelled on Metal1.

The nets in series with the legs are routed wide, because a unit is about 3.3 kOhm and 0.1 % of it is 3 Ohm. These are the ladder nodes, the series and leg nodes, the termination nodes, OUTA, OUTB, VG and VGL. In the array and switch rows their tracks are 1.3 um wide and every drop lands through a column of Via1 cuts. The drain and source drops of a unit are 1.2 um wide and carry three such columns. Their trunks are 2.4 um of Metal3 strapped with Metal4, joined to each track by arrays of Via2 and Via3. A single cut is 9 Ohm in Magic's extraction, so no leg current passes a lone via. The twin rows carry only gate current, so their tracks stay 0.3 um wide and each wide trunk narrows to 0.3 um below the switch rows.

The trunks of VG, OUTA, OUTB and the switch gate lines sit nearest the rows, so the tracks of the twin rows, where buses and gate lines run side by side, end within a few um of the devices. Five grounded Metal3 trunks, tied to every ptap strip, separate VG, OUTA and OUTB from each other, from the gate lines and from the wide trunks.

The dummies have gate, source and drain on VSS, so LVS drops them as shorted devices. The ptap strips keep every nMOS within the 20 um of a substrate tie that LU.b asks for.

## Common centroid

The inner grid, with the replica at its centre (column 3, row 2, counted from the top left):

| row | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 0 | dummy | XTUA | XU6A | XR34 | dummy | XEUA | dummy |
| 1 | XU0A | XU2A | XU4A | XU7A | XU5A | XU3A | XU1A |
| 2 | XR01 | XR12 | XR23 | XREP | XR45 | XR56 | XR67 |
| 3 | XU1B | XU3B | XU5B | XU7B | XU4B | XU2B | XU0B |
| 4 | dummy | XEUB | dummy | dummy | XU6B | XTUB | dummy |

- The two units of every leg, and of both termination legs, are point-symmetric about the centre, so a linear gradient cancels within each leg.
- The six series units XR01 to XR67 other than XR34 sit in the middle row in point-symmetric pairs (XR01 with XR67, XR12 with XR56, XR23 with XR45). A pair holds two different series elements, so a gradient along the row still moves each of them.
- XR34, the series unit ahead of the split, has a dummy as its partner and sees the gradient along the column. The replica holds the only self-symmetric place.
- The switches, series dummies, split and twins are outside the array and are not common-centroid. Their resistance is under 1 % of a unit's and the twins carry only gate current.

## Results

DRC and LVS are from `signoff run signoff/ladder.toml` on the present script. The kit's KLayout deck finds no violation (one thread, density and antenna rules not run). LVS matches 108 devices and 30 ports. The drawn twin fingers differ from the schematic's widths by at most 0.03 % after snapping to the 5 nm grid. The run ends in SIGNOFF PASS, and the planted fault (the upper twins' switch gates exchanged) is caught by LVS.

The spec row comes from the same run. The bench, `benches/ladder_drawn.sp`, holds the drawn ladder alone. INA is fed by a current source at the mirror's high-range value at the reset trim, INB gets nothing because the mirror steers its B source into VG in 8-bit mode, and VGL gets the replica's current from a source. VSW comes from a source at the switch rail's voltage behind 1.3 kOhm, about the rail's output resistance at DC (1.0 to 1.6 kOhm over the corners). Each switch gate is pulled to VSW or to ground through 1 kOhm, as the drivers set it in 8-bit mode. The buses sit on sources at VG. The values for each corner are in the configuration, read from an operating point of the schematic ladder bench:

| corner | INA | VGL current | VSW |
|---|---|---|---|
| tt | 27.70 uA | 5.087 uA | 1.1989 V |
| slow | 26.43 uA | 5.044 uA | 1.0800 V |
| fast | 29.40 uA | 5.097 uA | 1.1847 V |

These follow the mirror and the switch rail as they stand, and must be read again when either changes. Largest DNL, extracted ladder with capacitance only, no mismatch:

| corner | wide routing | 0.3 um routing | 0.3 um routing, old bench |
|---|---|---|---|
| tt | 0.0121 LSB (code 128) | 0.0121 LSB | 0.0128 LSB |
| slow | 0.0109 LSB (code 128) | 0.0109 LSB | 0.0112 LSB |
| fast | 0.0287 LSB (code 32) | 0.0287 LSB | 0.0277 LSB |

The first column is the run above. The second is the same bench on the previous layout. The third is the old bench, with the mirror, drivers and switch rail as schematics, as it was signed. The old bench kept the bus currents as printed values with six digits, which is 0.1 nA on bit 7's 13.9 uA, or about 0.001 LSB. With that mended and nothing else changed, it gives the second column's figures within 1e-5 LSB at every corner (`signoff sim` on a scratch copy), so the bench sources stand in for the mirror, drivers and rail to that accuracy. At fast the leg excesses after the twins are -1.52 to 0.93 nA.

## Bus capacitance

Extracted wiring capacitance (`signoff extract signoff/ladder.toml ladder`), summed over every capacitor on the net, against the schematic's old estimates:

| net | estimate | 0.3 um routing, to VSS | 0.3 um routing, total | wide routing, to VSS | wide routing, total |
|---|---|---|---|---|---|
| OUTA | 80 fF | 69.2 fF | 224.1 fF | 42.7 fF | 172.1 fF |
| OUTB | 50 fF | 49.3 fF | 152.7 fF | 19.9 fF | 106.6 fF |
| VG | 80 fF | 86.5 fF | 309.6 fF | 78.5 fF | 273.2 fF |
| INA | 10 fF | 2.2 fF | 40.3 fF | 11.8 fF | 89.4 fF |
| INB | 10 fF | 5.0 fF | 67.9 fF | 27.3 fF | 175.6 fF |
| VGL | 40 fF | 366.8 fF | 631.1 fF | 405.2 fF | 804.8 fF |
| VSW | 40 fF | 64.6 fF | 208.7 fF | 104.9 fF | 331.2 fF |

The buses lost capacitance although their tracks in the switch rows widened, because the twin rows' tracks are now short. The ladder nodes and VGL gained it from their wide tracks and trunks. Most of every figure is coupling. The largest switch gate couplings are now OUTB to GTERM (21.3 fF), OUTA to GSPLIT (20.4 fF) and OUTB to GSPLIT (19.0 fF), against 30.7 fF before. A gate edge of about 1 V puts up to 21 fC on a bus. The step, loop and crosstalk rows have not been run with these loads yet.

## Failures met

- The first LVS run refused the schematic for its wire loads (cparasitic XWA to XWS), which are ideal elements. The section is removed from cells/ladder.spice, because the extraction now gives the wiring capacitance.
- The first twin row was placed from the height of the switch row above it, so the top of XT6S (9.27 um fingers) ran into that row's ptap strip. DRC reported Act.c, Cnt.f and Cnt.j near XT6S. Each row is now placed from its own tallest finger.
- The grounded Metal2 pads on the ptap strips, 0.3 um by 0.3 um, broke the Metal2 minimum area of 0.144 um^2 (M2.d). They are now 0.6 um wide.
- The ladder bench reads the twins' gate currents through the schematic's device names, which the extracted netlist renumbers. The drawn ladder's configuration therefore uses `benches/ladder_drawn.sp`, which prints the same DNL and excesses after the twins, without the excesses before them.
- With the mirror, drivers and switch rail in its bench, the row failed in signoff even where it held, because those blocks have no layout. The bench now feeds the ladder alone from sources.
- The drawn ladder's bench carried the bus currents from one operating point to the next as printed values, with six digits, which moved the DNL by up to 0.0007 LSB. It now keeps them as vectors in the first plot.
- The first wide routing placed the rows off the 5 nm grid, so the contact squares snapped to unequal sides and DRC reported CntB.a1 and CntB.d in the twin rows. Rows and contacts are now snapped before they are drawn.
- The first wide routing also put the wide trunks between the rows and the bus trunks. The twin rows' bus and gate tracks then ran side by side across 100 um of trunks, and OUTA to GSPLIT rose to 77.9 fF with OUTA at 413 fF in all. The bus and gate trunks now come first.

## In the whole circuit

The main configuration simulates the drawn ladder from its extraction with capacitance only, and so do the configurations of the runs outside CI. The wire loads that the schematic ladder carried are gone. The extracted netlist renumbers the ladder's devices, so the dnl bench no longer reads them. It takes I_L from the mirror's ladder-A outputs and V_L as 256 times the drain-source voltage of the bit-0 bus-end unit, read on its nets (G0M and N0L). On the schematic at tt that gives V_L = 93.1 mV, against 89 to 92 mV from the unit's output conductance before. The gate current drawn from VGL can no longer be told apart from the replica's current, so the bench prints only the part drawn from VSW (`switch_gate_na`). The schematic ladder bench (`ladder`) still prints every leg's gate current, and runs with `--schematic`.

With the wide routing, single runs without mismatch gave on the extracted ladder: loop margins of 78.2, 74.0 and 65.2 degrees at tt, 87.4, 86.2 and 67.6 at slow and 70.8, 60.3 and 62.5 at fast (high range, low range, VG); a step error of 0.84 mV at fast; a crosstalk of 1.44 mV at fast; a supply current of 341.4 uA at tt; a largest DNL of 0.094 LSB at slow; and a whole-circuit error of 0.157 LSB at tt (benches loop, step, xtalk, idd, dnl and top, `signoff sim`). The buffer's gain mend at code 0 was in place for all of them.

## Open

- Wire resistance. With 0.3 um routing, one run of the ladder bench at fast on a scratch copy of the configuration with `parasitics = "rc"` gave a largest DNL of 0.181 LSB at code 128 (`signoff sim`, extracted with resistance, bench sources), with bit 7's excess at 35.5 nA and bit 3's at 7.8 nA. The resistance from the port or the first device to the other terminals of a net was 35 to 110 Ohm on the ladder nodes and 40 to 120 Ohm on OUTA and VG, mostly single vias and 0.3 um trunks. The wide routing is meant to bring this under 0.10 LSB, but it has not been measured with resistance yet. One resistance extraction of the wide routing was stopped after 24 minutes unfinished, against under 5 minutes for the whole run on the 0.3 um routing, most likely because of its many via cuts.
- Leg lengths are not equalised. A leg's tracks run from its column to the trunk field, so the legs at the left of the array have up to about 60 um more of 1.3 um track, about 4 Ohm.
- XR34 is not common-centroid, and the series units pair off only as a set.
- The wide routing more than doubles the area. Most of it goes to the routing channels, the eight twin rows and the field of wide trunks. A denser floorplan would share tracks between rows.
