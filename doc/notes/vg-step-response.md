# VG step on a dump-current change

With a 10 pF MIM capacitor on VG and an 8 pF Miller capacitor in the regulator, a 30 uA step of the dump current moved VG by 30 mV within 10 ns, and VG took about 0.5 us to recover. The buffer output follows VG times (1 + R_f/R_g), so the full-scale step was 7.5 mV off after 1 us (settle scratch bench, tt, schematic).

At high frequency the Miller capacitor ties the sink gate to VG, so the sink looks like a diode of 1/gm (about 1 kOhm near 40 uA). A larger capacitor on VG slows the edge but also forces a slower loop, and the peak stays near twice the current step over gm.

We made the loop faster instead:

- the VG capacitor is 2 pF, and most of the VG load is now the two buffer inputs and the dump bus;
- a 15 uA standing current into VG raises the sink gm at low dump current, where the VG pole is lowest;
- the Miller capacitor is 2.5 pF, for a crossover of 0.8 MHz at 2 uA dump and 1.25 MHz at 70 uA (loop testbench, tt).

The step still moves VG by about 30 mV, but at tt the output is now 0.5 mV off after 1 us. At the slow corner it is 7 mV off, so the regulator and the buffer at code 0 both need more speed there. The standing current brings the regulator to about 33 uA including IBIAS, against 20 uA planned.

The Miller capacitor is now 2.0 pF, and the regulator crosses at about 1.46 MHz at tt. The VG dip of the falling step recovers in about 0.1 us, which brought the fast corner back under 1.5 mV (fast-falling-step.md).
