# Controller bench cases that did not test what they claimed

Two cases of tb/controller_tb.sv were wrong when first written, and both were found by running mutants of the RTL against the bench.

- The case for a target above the range used 1.0 V. With the trim at 15 the high range reaches 1.054 V, so the search ended inside the range and cal_err at 255 went untested. The target is now 1.10 V.
- The late-bias case started the bias delay and the reset in one fork with join, which waited 15 us for the delay before the check that no strobe came during the bias wait. That check then ran after the search had started and failed. The delay now runs in a fork with join_none.
