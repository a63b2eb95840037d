# Settling after calibration at ff, 1.08 V and 85 C

The calibration pins code 48 to 0.30 V, so every error in the ratio between the offset term (1 + R_f/R_g) VG and the span I_L R_f moves the calibrated code 255. At ff, 1.08 V and 85 C with rppd and MIM bcs, seeds whose untrimmed output sat low calibrated to trims up to 29 and put code 255 up to 1.058 V, 22 mV under VDD. There the output pMOS XM6 is in triode, the gate node X falls out of the first stage's range, and the top codes settle slowly.

## Failing case

The `cal_step` bench (configuration `signoff/fast_low_supply.toml`, 20 seeds at that corner, schematic blocks with the extracted ladder, controller through d_cosim, every controller output through a kit buffer cell) runs the high-range search and then host codes 0, 255, 0 and 255, each held 4 us. On the cells of commit dab677d the worst error 1 us after a step to or from code 255 was 1.14 LSB against 0.5 LSB (seed 4, trim 29). Six of the 20 seeds missed, and five of them on the falling step (0.53 to 0.60 LSB), where code 255 still had 52 to 100 mV of headroom. So there were two causes, the spread of the calibrated top and the settling margin of the falling step at 1.08 V.

## Where the spread comes from

Operating points of the whole IP at trim 21 over 20 seeds at that corner, with the kit's mismatch turned off (`mm_ok=0`) on every block but one, took 0.30 V times V(255)/V(48) as the calibrated code 255 (scratch deck, schematic ladder). Its sigma was:

| mismatch only in | sigma of the calibrated code 255 |
|---|---|
| every block | 27.5 mV |
| VG regulator | 32.3 mV |
| VG reference source of the mirror (XMV, XMVC) | 11.3 mV |
| buffer A | 8.2 mV |
| feedback network | 5.2 mV |
| ladder A source of the mirror | 4.8 mV |
| ladder | 0.4 mV |

The regulator's input offset was 1.62 to 1.73 mV sigma at the four corners (core alone, 40 seeds), against the plan's estimate of about 1 mV. Its sinks gave 0.90 mV, the input pair 0.53 mV, the pMOS loads 0.52 mV and the cascodes 0.22 mV (fast low-supply corner). The sinks had a gm 2.3 times the pair's and sat at the edge of saturation, and the loads were in triode.

## Attempts

- An input pair of 88 um by 8 um with large sinks and loads brought the offset to 0.25 to 0.43 mV, but the pair's own pole near 1.6 MHz sat under the loop's crossover and left 0 to 8 deg of margin (loop bench, regulator cases). A 10 pF capacitor on the reference node IREFVG, which the pair's gate capacitance had tied to the tail, gave back 21 to 31 deg, not enough.
- A 48 um by 4 um pair gave 0.33 to 0.40 mV with 42 to 67 deg of margin for Miller capacitors of 2 to 3 pF.
- A 10 or 20 kOhm zero resistor in series with the Miller capacitor raised the margin to 61 deg or more, but the falling step got worse (0.66 and 1.03 mV over 1 to 3 us, against 0.40 mV without), because the capacitor no longer ties the sink's gate to VG during a dump step and VG dips for longer.
- The first full candidate (32 um by 4 um pair, 2.75 pF with 4 kOhm, stacked VG source, buffer unchanged) met the new row with 0.335 LSB, but the full-scale step at the slow corner rose from 0.75 to 1.38 mV and the main function at slow to 0.47 LSB. At slow the buffer settles overdamped, and the old regulator's longer VG dip had been pulling its target down during the fall.
- A buffer Miller capacitor of 1.39 pF brought the slow step to 0.27 mV, but the DNL staircase at fast read seed 1 still moving (0.102 mV against the bench's 0.1 mV).
- With 1.51 pF the fast low-supply row met 0.333 LSB, but `make calibrated-steps` missed at fast_low_supply_wcs (0.517 LSB) and at slow (0.505 LSB), both on the rising step of seed 3, whose code 255 sits 73 and 60 mV under VDD. At about 60 mV of headroom the 36 um output pMOS XM6 is in triode (VDS 59 mV against a VDSAT of 0.23 V) and the output stage's gain is under one. A step bench at fast_low_supply_wcs with code 255 at 1.004 V gave 1.52 mV at 1 us with XM6 at 36 um, 0.91 mV at 54 um and 0.67 mV at 72 um.

## Fix

- VG regulator: a 32 um by 4 um pair, sinks of 48 um by 36 um with the cascode gate raised so F sits near 0.23 V and the sinks stay saturated, 4 um by 4 um loads, a narrower follower that keeps the X-side cascode saturated at ff, 10 pF on IREFVG, and 2.75 pF with 4 kOhm as Miller compensation. Its offset is 0.39 to 0.44 mV sigma and its margin at least 55 deg.
- VG reference source: two devices of the ladder sources' length in series, four times the area. A single 4 um device moved the ratio to the ladder current by 1.2 % between corners, the stack by 0.3 %.
- Buffer Miller capacitor 1.51 pF instead of 1.65 pF, and the output pMOS XM6 at 72 um instead of 36 um.

With these the sigma of the calibrated code 255 at trim 21 fell from 27.5 to 13.8 mV (scratch deck, all blocks with mismatch).

A further stop of the bench at slow, seed 20, at a controller edge is in the note on the calibration bench's time step; the bench now runs with a 1 ns print step.

## Result

On commit 3eb5cc6 (schematic blocks with the extracted ladder):

| corner | trims reached | code 255 after calibration | worst error 1 us after a step to or from code 255 (row: 0.5 LSB) | run |
|---|---|---|---|---|
| fast_low_supply | 17 to 23 | 0.937 to 1.004 V | 0.227 LSB | clean-clone CI run, row settle_calibrated |
| fast_low_supply_wcs | 5 to 10 | 0.948 to 1.007 V | 0.386 LSB | `make calibrated-steps` commands |
| typical_low_supply | 13 to 19 | 0.944 to 1.000 V | 0.070 LSB | same |
| slow | 9 to 16 | 0.937 to 1.020 V | 0.400 LSB | same |

In the same CI run every row that held before still holds, and the high range's calibrated ends moved outward at every corner: code 0 at most 0.145 V (0.154, 0.158 and 0.148 V at tt, slow and fast before) and code 255 at least 0.947, 0.933 and 0.947 V (0.916, 0.888 and 0.933 V before). The calibrated code 255 still comes within 60 to 80 mV of VDD at the worst seed of each corner with a 1.08 V supply, short of the design review's 0.1 V.

## Cost

The 72 um output pMOS lowers buffer A's DC gain at ff. With no mismatch at fast_low_supply and its calibrated trim, the gain at codes 0, 128 and 255 is 58.2, 72.4 and 69.2 dB, against 63.4, 80.5 and 75.4 dB with the 36 um device on the cells of commit 2c70de6 at its trim 21 (headroom bench; the regulator and the Miller capacitor changed as well between the two), much as the note on the supply current found for a 60 um device. The buffer's share of the DNL at fast in the CI run rose to 0.90 LSB (seed 17); the same deck run again with XM6 at 36 um gives 0.61 LSB. The DNL row holds at 0.72 LSB at fast (0.8 LSB). A narrower device that still meets the host-step row at slow and fast_low_supply_wcs was not searched for.
