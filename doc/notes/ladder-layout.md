# Drawn ladder core

The ladder core is drawn by `layout/ladder.py` with gdstk into build/gds/ladder.gds, top cell `ladder`, and `make layout` rebuilds it. Every device of the `ladder` subcircuit is drawn with rectangles on the kit's layers, following the geometry of the kit's nmos, rhigh and ptap1 PCells. The script carries its own device table, written from the schematic, so LVS compares two independent descriptions. `layout/plot.py` writes doc/ladder_layout.png.

## Floorplan

The cell is 118.0 um by 319.9 um (37,841 um^2 as LVS reports it). From the top down it contains:

- the unit array, 9 columns by 7 rows of 9.6 um by 6.5 um units on an 8.2 um pitch, with one ring of dummy units around the inner 7 by 5 grid;
- two rows of leg switches, series dummies, the split switch and the termination switches;
- eight twin rows, one for each bit, each holding the twin's VGL part, its VSW part, its rhigh and its switches.

Every row has a routing channel below it, with one Metal2 track for each net that the row uses and a ptap strip to VSS at the bottom. Each terminal drops on Metal1 to its net's track. Nets used in more than one row, and every port, continue on a vertical Metal3 trunk in a field to the right of the rows, where each port is labelled on Metal3. VSS is the ptap strips and the ptap ring around the cell, labelled on Metal1. Four grounded Metal3 trunks, tied to every ptap strip, separate VG, OUTA and OUTB from each other and from the switch gate lines.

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

DRC and LVS are from `signoff run signoff/ladder.toml` on the present script. The kit's KLayout deck finds no violation (one thread, density and antenna rules not run). LVS matches 108 devices and 30 ports. The drawn twin fingers differ from the schematic's widths by at most 0.03 % after snapping to the 5 nm grid.

The spec row comes from the same run (ladder bench, `benches/ladder_drawn.sp`), extracted ladder with capacitance only, mirror, drivers and switch rail as schematics, no mismatch:

| corner | largest DNL, extracted | largest DNL, schematic |
|---|---|---|
| tt | 0.0128 LSB | |
| slow | 0.0112 LSB | |
| fast | 0.0277 LSB | 0.0300 LSB |

The schematic figure at fast is from `signoff sim signoff/ladder.toml ladder --corner fast --schematic`. The difference comes from the junction areas that Magic gives the drawn diffusions. At fast the leg excesses after the twins are -1.54 to 0.91 nA on the extracted ladder.

The row holds at all three corners with capacitance only, but not once wire resistance is counted (see Open). Signoff still reports it as failed, because the bench's mirror, drivers and switch rail have no layout, so the row needs a pending entry until they are drawn.

## Bus capacitance

Extracted wiring capacitance (`signoff extract signoff/ladder.toml ladder`), summed over every capacitor on the net, against the schematic's old estimates:

| net | estimate | extracted, to VSS | extracted, to other nets | extracted, total |
|---|---|---|---|---|
| OUTA | 80 fF | 69.2 fF | 154.9 fF | 224.1 fF |
| OUTB | 50 fF | 49.3 fF | 103.4 fF | 152.7 fF |
| VG | 80 fF | 86.5 fF | 223.1 fF | 309.6 fF |
| INA | 10 fF | 2.2 fF | 38.1 fF | 40.3 fF |
| INB | 10 fF | 5.0 fF | 62.9 fF | 67.9 fF |
| VGL | 40 fF | 366.8 fF | 264.2 fF | 631.1 fF |
| VSW | 40 fF | 64.6 fF | 144.1 fF | 208.7 fF |

Every bus is two to four times its estimate, and VGL is sixteen times, because of its track in every array row and the twin rows. Most of the bus capacitance is coupling. The largest switch gate couplings are GSPLIT to OUTA (30.7 fF), GTERM to OUTB (30.5 fF) and GTERM to VG (25.9 fF). They come from Metal2 tracks that run side by side in the twin rows' channels. A gate edge of about 1 V puts up to 31 fC on the bus. The step, loop and crosstalk rows have not been run with these loads yet.

## Failures met

- The first LVS run refused the schematic for its wire loads (cparasitic XWA to XWS), which are ideal elements. The section is removed from cells/ladder.spice, because the extraction now gives the wiring capacitance.
- The first twin row was placed from the height of the switch row above it, so the top of XT6S (9.27 um fingers) ran into that row's ptap strip. DRC reported Act.c, Cnt.f and Cnt.j near XT6S. Each row is now placed from its own tallest finger.
- The grounded Metal2 pads on the ptap strips, 0.3 um by 0.3 um, broke the Metal2 minimum area of 0.144 um^2 (M2.d). They are now 0.6 um wide.
- The ladder bench reads the twins' gate currents through the schematic's device names, which the extracted netlist renumbers. The drawn ladder's configuration therefore uses `benches/ladder_drawn.sp`, which prints the same DNL and excesses after the twins, without the excesses before them.

## Open

- Wire resistance breaks the DNL budget. The configuration extracts capacitance only. One run of the ladder bench at fast on a scratch copy of the configuration with `parasitics = "rc"` (`signoff sim`, extracted with resistance, mirror, drivers and switch rail as schematics) gave a largest DNL of 0.181 LSB at code 128, against 0.0277 LSB with capacitance only. Bit 7's excess rose to 35.6 nA and bit 3's to 7.9 nA. The tracks and trunks are 0.3 um wide, and at about 0.1 Ohm/sq a 50 um track is about 17 Ohm, or about 0.25 % of a unit in series with a leg. The leg tracks (N0L to N7L and the series nodes), the VG trunk and the output bus trunks need widening and equal lengths for each leg. The row should then be checked with resistance extracted.
- The switch gate lines run beside the output buses in the twin channels.
- XR34 is not common-centroid, and the series units pair off only as a set.
- Most of the area goes to the routing channels and the eight twin rows, and the array's channels hold up to 15 tracks. A denser floorplan would share tracks between rows.
