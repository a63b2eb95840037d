# Settling tail from the leakage twins, and the feedback capacitor

With the new ladder the full-scale high-range step missed its 1.5 mV at 1 us: 1.75 mV rising and 2.35 mV falling at tt with C_f at 2.5 pF (step bench, tt, schematic). The loop bench gave 84 to 103 degrees of margin at tt, so the loop itself was not short of margin.

## Cause

A scratch transient of the step bench at tt showed the fast part of the response gone by 600 ns, followed by a tail of 1.5 to 2.4 mV that decayed with a time constant near 450 ns. The node between a twin and its 250 kOhm resistor moved by 8 mV during the step and recovered with the same time constant. During slewing the bus leaves VG by tens of mV, and a twin that sits on the bus charges towards it through its resistor. Each twin holds about 1.6 pF of gate capacitance (its long device is 16 to 30 um by 6.5 um), so the charge drains back into the bus over 250 kOhm times 1.6 pF, about 400 ns, at about 30 nA a twin.

Changing C_f alone could not hide the tail. Over 2.5, 3.0, 4.0 and 5.0 pF the step error at 1 us moved up and down between the corners (for example 0.43/0.50 mV at slow but 1.59/2.15 mV at tt with 3.0 pF), because the reading fell on different parts of the tail (step bench at each named corner, schematic, scratch copies of the cells).

## Fix

- The twins' rhigh is 50 kOhm instead of 250 kOhm. The twin's time constant is about 80 ns and its charge is gone well inside the step. At a 2 MHz loop crossover the twin's capacitance still sits mostly behind the resistor, and since a twin is on the bus exactly when its leg is not, it evens out the bus capacitance over the codes rather than adding to its peak. The static drop of a twin's 30 nA is 1.5 mV, which does not move its gate current measurably.
- C_f is 3.0 pF (R_f C_f 80 ns).

With both changes the step bench gave 0.43 mV rising and 0.35 mV falling at tt, and 0.66 and 0.78 mV at slow (schematic). A larger VGL decoupling capacitor (20 pF) and a doubled replica current were tried alongside and did not help further, so neither is used.
