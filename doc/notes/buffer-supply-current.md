# Buffer supply current at the heaviest code pattern

The first supply-current bench toggled the two channels in antiphase between codes 0 and 15 and gave 357.7 uA. The heaviest legal pattern has both channels stepping together between codes 14 and 15 in the high range, where both outputs sit near full scale and each output pMOS carries the sink current plus about 31 uA into the feedback network. With the bench changed to that pattern the first cut drew 397.6 uA at tt against the 400 uA limit (idd bench, tt, schematic).

The bench now loads OUTA and OUTB with a plain 10 pF capacitor, because the column line does not follow the kit's MIM corner.

## Cause

Each buffer drew 138 uA near full scale, and 62 uA of it was the class-A sink XM5, sized for falling slew. The bias branches add only about 10 uA a buffer, and the first-stage current is set by the folding sinks, so cutting the tail alone saves nothing and costs loop gain.

## Fix

- XM5 is 30 um instead of 52 um. The supply fell by 62.5 uA over the two buffers, so each sink now carries about 31 uA instead of 62 uA.
- XM6 is 36 um instead of 60 um. At the lower current the wide device left X too close to VDD and the pMOS cascode on the X side lost headroom, which cost several dB of loop gain with XM5 alone.
- The lower output current lowers the output pole, so the series resistor of the Miller capacitor goes from 5.8 kOhm to 21 kOhm and its zero moves down onto that pole. The Miller capacitor stays at 1.65 pF. A 1.9 pF capacitor gave a similar margin but a slower rising step at slow.

The choices above come from scratch copies of the loop and step benches whose supply was wrongly left at another corner's value (1.08 V at tt, 1.2 V at slow), so only the direction of each trial is used here and none of their figures is quoted.

## Results

Figures are from `signoff sim` runs of the named bench on the schematic, with the range trim at its reset value.

| figure | bench | corner | before | after |
|---|---|---|---|---|
| idd_ua, both channels 14 to 15 | idd | tt | 397.6 uA | 335.1 uA |
| idd_8bit_ua, 0 to 255 | idd | tt | 337.0 uA | 281.0 uA |
| pm_high_deg | loop | tt | 68.2 | 72.6 |
| pm_low_deg | loop | tt | 56.7 | 64.4 |
| pm_vg_deg | loop | tt | 64.6 | 65.0 |
| pm_high_deg | loop | slow | 73.4 | 79.3 |
| pm_low_deg | loop | slow | 63.1 | 72.6 |
| pm_vg_deg | loop | slow | 65.9 | 66.5 |
| pm_low_deg | loop | fast | 51.4 | 56.3 |
| pm_vg_deg | loop | fast | 65.1 | 64.9 |
| high range, codes 128 and 255, margin | loop | fast | 69.9 and 83.8 | 74.9 and 93.2 |
| settle_high_rise_mv | step | tt | 0.075 | 0.147 |
| settle_high_fall_mv | step | tt | 0.209 | 0.469 |
| settle_high_rise_mv | step | slow | 0.386 | 0.757 |
| settle_high_fall_mv | step | slow | 0.091 | 0.015 |
| settle_high_rise_mv | step | fast | 0.062 | 0.036 |
| settle_high_fall_mv | step | fast | 0.206 | 1.099 |
| settle_low_mv | step | tt | 0.0039 | 0.0023 |
| settle_low_mv | step | slow | 0.0038 | 0.0022 |
| settle_low_mv | step | fast | | 0.0018 |
| loop gain, high-range code 0, channel A | loop | tt | 66.1 dB | 61.8 dB |
| loop gain, low-range code 0, channel A | loop | tt | 80.9 dB | 77.1 dB |

The fast figures before the change come from the README's CI run (step) and a single `signoff sim` run (loop). The loop bench still loads the outputs with a kit MIM, which is 9 pF at fast.

At slow the falling full-scale step slews from 90 % to 10 % in 284 ns (47 to 331 ns after the code edge), undershoots its final level by 40 mV at 447 ns and is within 0.1 mV by 900 ns (a scratch copy of the step bench that writes the waveform, slow, high range, schematic, which reproduced the bench's settle figures). The undershoot comes from the larger zero resistor, which lets X return late after slewing.

The lower output current costs about 4 dB of loop gain at tt at code 0. The buffer-input share of the DNL budget should be checked against it with the new ladder.

## Open

- The falling full-scale step at fast leaves 1.10 mV at 1 us, against 0.21 mV before. Its code 0 is the 0.054 V of the present ladder, so the figure should be taken again with the new ladder.
- At fast, code 0 of the untrimmed high range sits near 0.05 V because of the ladder's gate current, and there the output stage has little gain. The loop gain of channel A at code 0 fell from 22.1 dB to 19.2 dB, and channel B at code 0 in dual mode (case 7) fell from 33.8 dB to 31.2 dB and now fails the bench's 2 mV bus check, so pm_high is still withheld at fast. Both cases should be run again once the ladder's gate bias is lowered.
- C_f will be resized for the new ladder's bus capacitance, and the loop bench must then be rerun at every corner with this compensation.
