# Model INL over mismatch draws

The stretch row `model_inl` asks for the largest |INL| of the 8-bit high range over 200 mismatch draws of the model. The command bench `model_inl` (`benches/model_inl.py`) makes it at each corner in one run.

## Bench

1. The model is fitted from the nominal block runs, as in the model bench (`mistrim/model_runs.py`).
2. Three block runs load the kit's mismatch sections with a fixed seed (`mistrim.model_draws.mismatch_header`, seed 1):
   - 100 ladder units (9.6 um by 6.5 um, read from the ladder's schematic) with the gate on VGL, the source on VG and the drain at half of V(N0) - VG above it, as the ladder's run gave them. The relative spread of their currents is the unit sigma.
   - 20 copies of buffer A with its feedback network, each with its own bias current and the bus current of mid-scale, on one VG source. The spread of V(bus) - VG is the buffer's offset sigma.
   - 10 comparators strobed every 500 ns on one VIN ramp from 4 mV below 0.30 V to 4 mV above in 0.5 mV steps, each with its own VTGT at 0.30 V through 1 kOhm. Each threshold is the midpoint of the step where its decision turns high, after a first strobe that is not used. The spread of the thresholds is the comparator's offset sigma.
3. The model is drawn 200 times (`mistrim.model_draws.draw_models`, seed 1): every series unit of the network with the unit sigma, every leg and the termination, two units in series, with the unit sigma over the square root of two, and the buffer's offset with its sigma. One ngspice deck holds the 200 draws side by side, each with its own VG, and takes an operating point at each of the 256 codes.
4. The same draws are run twice more, once with the units alone and once with the buffer's offset alone, for the largest contributor.

The bench prints the three sigmas, `inl_max_lsb` (the row's figure), `dnl_max_lsb`, `inl_units_lsb`, `inl_buffer_lsb` and the draw that gives the largest INL. The comparator's offset does not enter the transfer, so it changes no INL. Its sigma is printed for the calibration budget.

## Figures

The CI run on commit 9bff781 (clean clone, `.ci/run`; model fitted on schematic blocks and the extracted ladder, block runs on the kit's mismatch sections):

| figure | tt | slow | fast |
|---|---|---|---|
| unit sigma (%) | 0.124 | 0.133 | 0.117 |
| buffer offset sigma (mV) | 0.174 | 0.172 | 0.257 |
| comparator offset sigma (mV) | 0.58 | 0.50 | 0.93 |
| largest INL over 200 draws (LSB) | 1.13 | 1.42 | 1.12 |
| largest DNL over 200 draws (LSB) | 0.74 | 0.87 | 0.80 |
| largest INL, units alone (LSB) | 0.24 | 0.26 | 0.31 |
| largest INL, buffer offset alone (LSB) | 1.09 | 1.38 | 1.11 |

The row misses its 1 LSB at every corner, and the buffer's offset is the largest contributor by far, as the buffer's share of the DNL is in the transistor runs (pending list, buffer_offset). The largest INL comes from the same draw at every corner, the one with the largest buffer offset, since the draws repeat with the seed.

A run takes about 2 minutes, most of it in the fit's comparator ramps and the comparator block run.

## Against the transistors

The dnl bench's 20 seeds in the CI run on commit 9bff781 give the transistors' INL on the extracted ladder, and the same run's `model_inl` bench the model's 200 draws. The draws are also split into ten groups of 20, to compare like with like.

| figure (LSB) | tt | slow | fast |
|---|---|---|---|
| transistors, worst of 20 seeds | 0.83 | 1.01 | 1.22 |
| transistors, median of 20 seeds | 0.39 | 0.49 | 0.49 |
| model, worst of 200 draws | 1.13 | 1.42 | 1.12 |
| model, median of 200 draws | 0.29 | 0.35 | 0.34 |
| model, worst of 20 draws, median and range over the ten groups | 0.85 (0.61 to 1.13) | 1.07 (0.76 to 1.42) | 0.95 (0.68 to 1.12) |

At tt and slow the model's worst of 20 lands where the transistors' does, and its 200 draws cover the transistors' spread. At fast they do not: the transistors' worst seed (1.22 LSB) is above every draw of the model, and at every corner the model's median is 25 to 30 % below the transistors'. The model holds one gain for the buffer, which at fast falls at the low codes (note on the model), and it draws neither the twins, the switches nor the buffer's gain, so it reads low.

## What the draws leave out

- The mismatch of the twins, the switches and the mirror's sources. The mirror's sources set I_L for all legs at once, so they move the gain, not the INL.
- The buffer's gain error along the range, which the model's single gain leaves out.
- Any correlation between the draws of neighbouring units. Layout gradients are left to the common-centroid placement.
