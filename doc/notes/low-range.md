# Low range at the high range's ladder current

The first low range divided I_L by four and kept one R_f, so V_L fell by four and the buffer's input error weighed four times as much in the low range's own LSB. With mismatch at fast the dnl bench in the low range gave a largest DNL of 1.065 LSB and seven steps backwards in seed 1 of four (design review R23).

## Change

- The mirror delivers 64 units to ladder A in both ranges (4 more in dual mode), and ladder B's 51-unit source follows MODE alone. The range pins no longer reach the mirror, and its NAND gates went.
- The range pin switches the feedback network. A second feedback leg of 11.57 kOhm with 4 pF across it is switched onto the bus by an nMOS at the bus end, where the bus sits at VG and the gate has its full overdrive, which gives 8.10 kOhm with R_f. The ground leg is four equal 7.74 kOhm units, two of them switched to VSS in the low range (3.87 kOhm high, 1.94 kOhm low).
- The nominal low range is then about 0.38 to 0.62 V with the trim at mid-scale, wider than 0.40 to 0.60 V to leave room for the calibration (design review R19). At the reset trim it runs from 0.341 to 0.565 V at tt.
- The network now carries VG/R_g, about 62 uA a channel at the top of the low range, and pulls at least 32 uA out of OUT at every low-range code. The buffer's class-A sink is therefore switched off in the low range. Its gate is passed from IBIAS in the high range and grounded in the low range, so the buffer has a RANGE pin.

## Failures met on the way

- With the sink kept at one finger of six (5 uA) in the low range, the supply bench gave 389.0 uA in the low range at tt (limit 400 uA, aim 380 uA). With the sink off it gave 379.9 uA.
- With no capacitor across the second feedback leg, pm_low at fast was 54.8 deg. The loop's feedback zero sat at 6.5 MHz, far above the 2.3 MHz crossover, and gave no phase lead there. A capacitor across the leg moves the zero down: 1.5 pF gave 58.2 deg and 4 pF 62.9 deg (loop bench at fast, one run each, scratch copies of the cells). We kept 4 pF, since the low-range step settles within 0.02 mV at 2 us either way.
- The loop, step and range-change figures of the table below before the 4 pF capacitor went in were taken without it. The capacitor changes only the low range's dynamics, and CI reran every bench on the final cells.

## Results

`signoff sim` runs on the working tree before the commit, drawn ladder extracted and every other block a schematic.

| figure | bench | corner | before | after |
|---|---|---|---|---|
| largest DNL, low range, 20 seeds | dnl at low_range=1 | fast | 1.065 LSB (4 seeds) | 0.671 LSB |
| steps backwards, 20 seeds | same | fast | 7 in seed 1 | 0 |
| largest INL, low range, 20 seeds | same | fast | 2.84 LSB (4 seeds) | 1.42 LSB |
| supply current, larger range, trim 15, controller estimate | idd | tt | | 379.9 uA |
| pm_low | loop | fast | 65.1 deg | 62.9 deg |
| crosstalk, both channels low | xtalk | tt | | 0.572 mV |
| range change, recovery within half an LSB of the new range | range_change | tt | | 0.72 us |
