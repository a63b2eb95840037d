# Calibration bench stopped on one fast seed

In one CI run on commit 5de422e the calibration bench stopped at fast, seed 7, with "Timestep too small" at 40.8 us, during the low-range search. The other 59 runs of the bench completed, and cal_high and cal_low therefore had no value at that seed, which counts as a failure.

## Cause

The bench used trapezoidal integration with reltol at 1e-3. The kit's MOS models are known to stall ngspice's time step under trapezoidal integration, and the other transient benches already use gear. The run was the first with the drawn ladder, the buffer's gain mend at code 0 and the mirror's start-up diode together, so the circuit that stalled is not the one that passed before.

## Fix

The bench integrates with gear and keeps reltol at 1e-3. Seeds 1 to 7 at fast then all completed (`signoff sim` of the cal bench, fast, 7 samples, drawn ladder extracted with capacitance only, other blocks schematic), with a worst error of 3.23 mV in the high range and 1.19 mV in the low range.

## Stops at controller output edges after the five-bit trim

In the clean-clone CI run of commit 56d977b the bench stopped in 5 of its 60 runs with "Timestep too small" (time step 6.25e-20 s), first at slow, seed 12, at 11.315 us. ngspice named the IREF clamp diode, which sits reverse biased at about -0.56 V there and carries nothing; the stop time is 60 ns after a rising clock edge, where the controller's outputs change (d_cosim's delay), so the diode was only the last device that ngspice checked.

Runs made to find the cause, each from the failed run's own deck cut short after the stop time (slow seed 12 alone first, then slow seeds 2, 8, 12 and 15 and fast seed 10):

- A pad-like clamp diode (rs of 100 Ohm, 10 fF) let seed 12 pass, but seeds 8 and 15 at slow then stopped the same way, at 11.315 and 7.815 us, both controller output edges.
- The strobe through 1 kOhm into the IP let seeds 8, 12 and 15 pass, but in a 60-run check slow seed 2 (36.565 us) and fast seed 10 (41.61 us) stopped.
- A larger shunt conductance (rshunt of 1e12) or itl4 of 100 did not pass all of the failed seeds.
- A 20 ns cap on the time step in place of 50 ns passed slow seeds 2 and 12 and fast seed 10.

Fix: the bench caps the time step at 20 ns, as the model's comparator block run does since it met the same stop. The clamp diode and the strobe wiring are as before.

## Stop in the calibrated-step bench at slow

The `cal_step` bench (host steps after the high-range search) stopped at slow, seed 20, with "Timestep too small" (2.5e-20 s) at 20.357 us, where the controller's outputs change, and ngspice again named the IREF clamp diode. The bench had the calibration bench's `tran 2n 43.1u 0 20n`. The failed run's own deck, run again:

- as it was: stopped at 20.357 us (57 s);
- with the step cap at 10 ns: passed, 0.308 LSB, 106 s;
- with a print step of 1 ns and the 20 ns cap: passed, 0.296 LSB, 85 s.

On seed 19 at slow, which passed before, the 1 ns print step gave 0.1622 LSB against 0.1621 LSB and took 84 s against 80 s. Fix: the bench runs `tran 1n 43.1u 0 20n`.
