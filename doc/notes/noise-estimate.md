# Noise estimate for the calibration budget

Each step of the calibration compares OUTA, held by buffer A, with VTGT in a single strobe of the StrongARM comparator. Noise on either input and the noise of the comparator's input pair move the point at which that decision turns, so the search can end on the wrong code. ngspice has no periodic noise analysis and its devices are silent in transient, so the cal bench sees no noise at all. Every figure below is an estimate from `.noise` on the schematic, with estimated wire loads and no mismatch.

## Bench

`benches/noise.sp` runs outside CI (`make noise`, configuration `benches/sweeps.toml`) and takes about 2 minutes a corner.

- Buffer A. The bench instantiates the `mistrim` top level with code 48, 8-bit mode and the high range, the comparator idle in reset and the fixed 10 pF line on OUTA. The trim is set by four operating points against 0.30 V, as in the calibration's trim search. The noise at OUTA is integrated from 10 Hz to 100 MHz. The closed loop rolls off near 1 MHz (at tt the density falls from 0.74 uV/rtHz at 316 kHz to 0.18 uV/rtHz at 3.2 MHz), so the upper end lies far past it. The lower end lies far below the search rate, because noise slower than the search shifts the calibrated level just as fast noise does. With the band starting at 1 kHz, an earlier run of the same circuit gave 892 uV against 921 uV at tt.
- Target. VTGT comes from an ideal 0.30 V source through 1 kOhm onto the comparator's own 10 pF, so its figure is close to kT/C.
- Comparator. A second comparator has its strobe held high, so the tail conducts and the reset devices are off. Its pair drains are held at 0.15 V, the middle of their swing before the latch pMOS conduct, and its latch outputs at 0 V, their reset level, through noiseless resistors. The input-referred density from `.noise` is weighted with sinc^2(pi f T) and integrated, which is the transfer of an integration over a window T. For white noise that is a noise bandwidth of 1/(2T). T is measured on a third comparator strobed once with its inputs 1 mV apart, from the tail's turn-on (clkn at VDD/2) until the first latch output passes 100 mV.
- Resistors. An rppd of R_f's size is compared with an ideal resistor of the same value at the corner's temperature. The ratio of their noise is 1.000 at every corner, so the kit's rppd makes its thermal noise in `.noise`. A small deck at tt gave 67.4 nV/rtHz for an rhigh of 274 kOhm, its thermal value.

The runs use the Sparse solver, not KLU, which breaks `.noise`.

The comparator figure leaves out the noise of the latch during regeneration and the noise sampled at the end of the reset phase. Both reach the input divided by the gain of the integration, and we have not estimated them.

## Results

Schematic, `signoff sim benches/sweeps.toml noise --corner CORNER --samples 0 -j 1`, bench `noise`.

| figure | tt | slow | fast |
|---|---|---|---|
| trim after the search, trim | 14 | 8 | 15 |
| OUTA at code 48, outa_v | 0.298 V | 0.300 V | 0.285 V |
| integration time, integration_ns | 28.9 ns | 37.0 ns | 25.5 ns |
| OUTA noise, 10 Hz to 100 MHz, buffer_noise_uv | 921 uV | 812 uV | 1061 uV |
| VTGT noise, target_noise_uv | 19 uV | 17 uV | 22 uV |
| comparator input density, 1 to 10 MHz, comparator_density_nv | 35 nV/rtHz | 34 nV/rtHz | 38 nV/rtHz |
| comparator input noise, comparator_noise_uv | 144 uV | 125 uV | 164 uV |
| rppd against an ideal resistor, poly_noise_ratio | 1.000 | 1.000 | 1.000 |
| all three at 3 sigma, noise_3sigma_mv | 2.80 mV | 2.47 mV | 3.22 mV |

At fast the trim reaches its top code and leaves OUTA at 0.285 V, so the calibration's code search would take over there. The noise at a few codes higher is not expected to differ much.

## Sources of the buffer's noise

We ran the same deck once at tt with ngspice's per-device summary, over 1 kHz to 100 MHz (892 uV in total). Contributions add in power.

| block | rms at OUTA | share of the power |
|---|---|---|
| VG regulator (vgref) | 679 uV | 58 % |
| buffer A | 444 uV | 25 % |
| mirror | 358 uV | 16 % |
| ladder | 67 uV | 0.6 % |
| feedback network (rppd) | 64 uV | 0.5 % |

Noise at VG reaches OUTA with the gain 1 + R_f/R_g, about 7.9 in the high range, while buffer A's own input noise sees R_g in parallel with the ladder, about 12. The largest single devices are the regulator's folding sinks XMN1 and XMN2 (290 uV each), its input pair XM1 and XM2 (270 uV each) and the mirror's VG reference source XMV (274 uV), whose current noise flows in the 24 kOhm reference resistor. By mechanism, channel thermal noise gives 734 uV, the model's induced gate noise 379 uV, flicker noise 286 uV and the rppd thermal noise 174 uV. By hand estimate the long sinks of the buffer and the regulator (L of 8 um and 30 um) have transit frequencies of only a few MHz, which is why the induced gate noise matters at the loop's bandwidth.

## Calibration budget

The budget in `architecture.md` adds one LSB of quantisation (3.14 mV), the comparator offset at 3 sigma (3.0 mV), the kickback difference (1.5 mV), the noise at 3 sigma and the residual settling of a search step. For settling we take the step bench's error 1 us after a full-scale high-range step (settle_high_mv in the README's results table), which bounds a 1.5 us search step from above. Offset and noise are independent and random, so the second total adds them in quadrature, which is exact for two normal terms.

| term | tt | slow | fast |
|---|---|---|---|
| quantisation, one LSB | 3.14 | 3.14 | 3.14 |
| comparator offset, 3 sigma | 3.0 | 3.0 | 3.0 |
| kickback | 1.5 | 1.5 | 1.5 |
| noise, 3 sigma (noise bench) | 2.80 | 2.47 | 3.22 |
| settling (step bench) | 0.21 | 0.39 | 0.21 |
| total, every term added | 10.65 | 10.50 | 11.07 |
| total, offset and noise in quadrature | 8.95 | 8.91 | 9.25 |

All figures are in mV, against the 8 mV limit. The budget does not close at any corner. Quantisation, offset and kickback alone take 7.64 mV, which leaves 0.36 mV for noise and settling together, and the noise needs 2.5 to 3.2 mV. Even with the offset in quadrature, the noise at 3 sigma would have to stay under 1.0 mV at tt and fast, and at slow nothing is left for it.

The cal bench's own figures (3.81, 2.84 and 7.14 mV, worst of 20 seeds) stay under the limit because the search sees no noise there and the quantisation and offset seldom reach their bounds together. They say nothing about the noise.

## Open items

- The noise term needs a decision before the budget can close. The regulator and the VG reference current give about two thirds of the power. A capacitor on the reference resistor's node would remove XMV and XRREF (about 12 %), while the regulator's amplifier would need more gm in its pair against its sinks, within the bandwidth that the crosstalk row requires. Taking the last code decisions as a majority of several strobes, spaced at least 1 us apart so that the buffer's noise decorrelates, would divide the noise by the root of their number at the cost of search time.
- The low range (0.45 V, code 64) and mismatch samples were not run.
- The latch and reset noise of the comparator are not estimated.
