# DNL bench runs a staircase, not 256 operating points

The first DNL bench took one `op` per code with the code pins driven from sources through 1 kOhm. At the typical corner every operating point of the whole circuit needed dynamic gmin stepping, about 1900 Newton iterations and 6 s, so 256 codes would take about 26 minutes for one corner and one seed. A `dc` sweep of a code source (bits decoded from it at the source side) did not help: every point of the sweep, even one bit away from the last, again fell back to gmin stepping, with or without `rshunt`.

We now run the 256 codes as one binary-count transient, one code every microsecond from 3 us, with the bit sources' real 5 ns edges. Code k is read 20 ns before the next code. The level half a hold earlier must agree within 0.3 mV (0.1 LSB), and the first point must agree with the operating point within 0.1 mV, or the bench removes its code file and exits with an error. A 1 us hold leaves the output moving by up to 0.14 mV at the typical corner and 0.18 mV at the slow corner over the second half of the hold. A 2 us hold brought that under 0.01 mV but took about 7 minutes a run, which the row's 20 seeds at three corners cannot afford in CI. The hold is therefore 1 us, with a 100 ns cap on the time step and the default integration method, and the check allows 0.1 LSB.

A `dc` sweep with each bit ramped over half a code did not help either: Newton still failed at one point of every bit change and fell back to gmin stepping, while a sweep of IREF alone needed no gmin stepping. The whole circuit's operating point is slow to find only where a logic level flips. The post script then runs the project's linearity extraction on the file, which also fails on a short file.

V_L comes from the operating point at code 0, before the transient. I_L is the sum of the drain currents of the bus-end units of every leg (the two terminations included), and g is the drain conductance of the bit-0 bus-end unit, whose drop is under a millivolt, so its drain conductance equals its channel conductance. The device names are those of the schematic ladder. An extracted ladder will need another way to reach that unit.
