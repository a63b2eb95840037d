# Comparator decided wrong after its latch flipped

The first comparator drove a NOR SR latch straight from the StrongARM outputs. A bisection of the input offset, which starts every run from an operating point, gave -8 mV at 0.30 V (the edge of its range) while the 1 MHz decision sequence was right at +-1 mV.

The operating point leaves the SR latch at its metastable point (both outputs near 0.61 V). When the strobe starts, the latch resolves and its output swing couples back through the gate-drain capacitance of the NOR inputs into outp and outn, which are still within millivolts of each other. The same path makes the StrongARM load depend on the stored decision, so the comparator has a memory of its last result.

We placed a small inverter on each StrongARM output and moved to a NAND SR latch with active-low inputs. Both outputs now see the same inverter input whatever the stored state, and the bisection gives -0.03 mV at tt without mismatch (run `signoff sim build/dev/python.toml comparator --corner tt`, schematic).
