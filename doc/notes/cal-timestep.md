# Calibration bench stopped on one fast seed

In one CI run on commit 5de422e the calibration bench stopped at fast, seed 7, with "Timestep too small" at 40.8 us, during the low-range search. The other 59 runs of the bench completed, and cal_high and cal_low therefore had no value at that seed, which counts as a failure.

## Cause

The bench used trapezoidal integration with reltol at 1e-3. The kit's MOS models are known to stall ngspice's time step under trapezoidal integration, and the other transient benches already use gear. The run was the first with the drawn ladder, the buffer's gain mend at code 0 and the mirror's start-up diode together, so the circuit that stalled is not the one that passed before.

## Fix

The bench integrates with gear and keeps reltol at 1e-3. Seeds 1 to 7 at fast then all completed (`signoff sim` of the cal bench, fast, 7 samples, drawn ladder extracted with capacitance only, other blocks schematic), with a worst error of 3.23 mV in the high range and 1.19 mV in the low range.
