# Output pMOS length and settling at the fast low-supply crossings

The gain mend at code 0 lengthened the output pMOS XM6 from 0.5 um to 1 um, so that it pulls X off VDD at fast. The crossings, run again on the drawn ladder with that buffer, showed what it cost at the top codes under a 1.08 V supply (step and step_calibrated benches, schematic buffers, drawn ladder with capacitance only):

| crossing | trim | XM6 1 um, rise / fall | XM6 0.5 um, rise / fall | limit |
|---|---|---|---|---|
| fast_low_supply_wcs | 4 (reset) | 7.38 / 0.37 mV | 2.20 / 0.14 mV | 1.5 mV |
| fast_low_supply_wcs | 2 (calibrated) | 2.71 / 0.35 mV | 0.31 / 0.12 mV | 1.5 mV |
| fast_low_supply | 15 (calibrated) | 0.85 / 1.79 mV | 0.18 / 0.76 mV | 1.5 mV |

Code 255 sits 70 to 124 mV under VDD there. The longer device needs more gate drive for the same current, so X comes closer to ground at the top codes, the cascode and the output device leave saturation sooner, and the loop's crossover at code 255 drops. The calibrated steps, which the product sees after power-up, missed the settling row at both fast crossings.

We went back to 0.5 um and kept the wide pMOS cascodes and the shorter cascode bias diode. Runs on a scratch copy with that one change, before it was committed, against the figures of the 1 um buffer from the CI run on commit 880690d (the dnl row at fast from its nominal run of the same session):

| bench, corner | XM6 1 um | XM6 0.5 um |
|---|---|---|
| dnl, fast, no mismatch: dnl_max_lsb, buffer_share_lsb | 0.067, 0.060 | 0.082, 0.135 |
| dnl, fast_low_supply_wcs, no mismatch | output still moving at the top codes, no figure | 0.070, 0.091 |
| step, fast: settle_high_mv | 0.84 | 0.42 |
| loop, fast: pm_high, pm_low, pm_vg | 70.8, 60.3, 62.5 deg | 73.3, 65.1, 62.9 deg |
| loop, slow: pm_high, pm_low, pm_vg | 87.4, 86.2, 67.6 deg | 92.0, 91.6, 68.1 deg |
| idd, tt | 341.4 uA | 341.4 uA |

A 0.7 um device fell between the two (calibrated rise at fast_low_supply_wcs 1.03 mV, fast nominal share 0.095 LSB). The buffer's share of the DNL at fast rises again with the short device, so the open buffer_offset item gets worse by about 0.07 LSB with no mismatch, while the DNL row keeps a wide margin. The 20-seed figures come from the next CI run.
