# Loop probe at the buffer input saw the VG path

The first loop testbench broke the buffer loop between the bus and INN. At code 0, with the ladder stand-in tying the bus to VG through 3 kOhm, the measured loop gain came out negative at DC (phase 180 degrees, 40 dB).

With the loop open at INN, the output still reaches the amplifier through a second path: the bus drives VG through the ladder resistance, and VG is the buffer's INP. The regulator's output impedance is tens of ohms at DC and kilohms at a few MHz, so this positive path closes a loop of its own with a gain near 10, and the return ratio at INN no longer describes the circuit.

The probe now sits between the buffer output and its load (the fbnet and the 10 pF line), which every path through the buffer passes. The Tian formula was checked against a hand-built loop with loading on both sides before use.

The same VG path makes the regulator's impedance matter for the buffer. At code 0 the loop crossover is 0.8 MHz against 2 to 3 MHz at code 255.
