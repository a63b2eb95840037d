# Falling full-scale step misses 1 us at the fast corner

At the fast corner (ff, 1.32 V, 85 C, rppd and MIM at bcs) the untrimmed high range runs from 0.052 V at code 0 to 0.828 V at code 255. The step testbench measures 2.50 mV of error 1 us after the 255 to 0 step, against the 1.5 mV allowed, while the rising step is within 0.07 mV. At the typical and slow corners code 0 sits at 0.123 V and 0.148 V, and the falling error is 0.49 mV and 0.03 mV.

A code-0 level of about 50 mV probably leaves buffer A's class-A sink with almost no drain voltage, so the last part of the falling edge is slow. This is not yet confirmed. Either code 0 must be raised at the fast corner (VG, or the untrimmed range) or the sink must keep its gain that low. The result comes from the schematic, `signoff sim build/dev/benches.toml step --corner fast`.
