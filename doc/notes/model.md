# Verilog-A model of ladder, buffer and comparator

The model stands in for channel A of the IP in 8-bit mode: the ladder, buffer A with its feedback network, and the comparator. The mirror, the drivers and the VG regulator are parameters of it. Each module is one file under `model/`, compiled by OpenVAF (`make model`, into `build/model/`), and every main-configuration simulation loads the three through `[spice] osdi`. The only analog operator in them is `ddt`. OpenVAF compiles `cross`, `timer`, `transition`, `idtmod`, `absdelay` and `@` events but gives wrong results with them, so none is used.

## Equations

**Ladder** (`mistrim_ladder`). Bit k is set by a smooth decision of its input level, s_k = (1 + tanh((V_k - V_th)/w))/2, with V_th = VDD/2 and w = 20 mV. The drivers are folded into it, so the input is the code bit itself. The bus current is

    I_BUS = I_off + I_L * sum_k (1 - s_k) w_k

and the dump bus takes I_tot - I_BUS. Here w_k is bit k's leg current less its twin's, over I_L, so it carries the leg's excess gate current, and I_off is the twins' current, which stays on the bus at every code. This holds with both buses at one potential. I_L flows into an M-2M network of unit conductances g: g(1 + e) between nodes, g(1 + e)/2 for each leg, which conducts to the bus with weight 1 - s_k and to the dump bus with weight s_k, and g(1 + e)/2 for the termination to the dump bus, where e is a unit's relative error (zero in the fit). The network gives each leg its binary share of I_L, and a current I_L (w_k - 2^k/256) (1 - s_k) is added to the bus for each leg, with the rest of I_tot on the dump bus. A bus off the other's potential therefore moves the leg currents as it does on the transistors.

**Buffer** (`mistrim_buffer`), with its feedback network. The bus is held at VG + V_os - V_OUT/A, and its current returns through the output, as it does through R_f. The settled output is

    V_set = ((1 + R_f/R_g)(VG + V_os) - R_f I_BUS) / (1 + (1 + R_f/R_g)/A)

which is exact for an amplifier of gain A and offset V_os in that network. One pole on an internal node, tau dV/dt = V_set - V, with tau = 1/(2 pi f_3dB), is followed by a softplus clamp with a 5 mV knee to [V_min, V_max].

**Comparator** (`mistrim_comparator`). The internal state x runs from -1 to +1:

    tau_r dx/dt = (e + 1e-6)(tanh((V_IN - V_TGT - V_os + x H/2)/20 uV) - x)

where e = (1 + tanh((V_CLK - VDD/2)/20 mV))/2 is the strobe. The decision follows the input while the strobe is high and holds while it is low, as the StrongARM's latch does, with a loop of width H around V_os. DEC = VDD (1 + x)/2 swings between the rails, so the controller can read it through an adc_bridge.

**Virtual ground.** VG = VG_0 + R_VG I_dump, where I_dump is the ladder's dump current plus the mirror's B source, which 8-bit mode steers into VG.

## Parameters

Every parameter comes from a block run at the same corner, made in the same run of the `model` bench. `python3 -m mistrim.model_fit fit RUNS --params FILE` reads the block runs' files and writes the `.param` file of the model deck.

| parameter | block run | how it is taken |
|---|---|---|
| I_L, B source, bias currents | mirror, outputs on sources at their blocks' potentials, trim 4, 8-bit high range | current into each source; run again at the ladder's N0 and VGL |
| VG_0, R_VG | VG regulator fed with the mirror's currents, sense on VG, dump at 10, 30 and 50 uA | straight line through VG against dump current |
| w_k, I_off, I_tot, g | drawn ladder (extracted, capacitance only) and switch rail, fed with I_L and the VGL feed, buses on sources at VG, gates on 1 kOhm to VSW or ground | code 0, each bit alone and code 255; w_k from the drop of the bus current, I_off from code 0 less every bit, g from I_L over V(N0) - VG |
| R_f, R_g | buffer A with its feedback network, bus driven by a current over the ladder's span, 17 points | V_BUS = (R_f parallel R_g) I + R_g/(R_f + R_g) V_OUT, least squares |
| A, V_os | same sweep | V_BUS - VG = V_os - V_OUT/A, straight line |
| V_min, V_max | same block | output at 90 uA and -60 uA into the bus |
| f_3dB | same block, 10 pF load, mid-span | half-power frequency of the transimpedance |
| trim law | mirror at every trim code, outputs where the second run put them | I_L = a_0 + sum a_k t_k over the trim bits, least squares, scaled so that the fixed share is 56 |
| V_os, H of the comparator | comparator strobed every 500 ns with VIN on buffer A's output at 0.30 V (the bus current from the buffer's sweep, the ladder's admittance at code 48 on the bus) and VTGT through 1 kOhm; three ramps of VTGT, each centred on the last one's thresholds, in 20 mV, 2 mV and 0.1 mV steps | midpoint and width between the steps where DEC turns on the last ramp, rising and falling, against VIN's operating point and the VTGT source |

The ladder's bus currents at codes 0 and 255 set the span of the buffer sweep, and the mirror's second run takes the ladder's N0 and VGL. The comparator's resolution is the ramp step, 0.1 mV, so a hysteresis below a step reads as zero or a fraction of a microvolt of either sign. The model takes a negative value as zero.

## Fitted in every run

The block runs and the fit are product code (`mistrim/model_runs.py`), so the `model` bench, the search bench and the `model_inl` bench all fit the model at their own corner from the header and cells that signoff gives each run. No parameter file is committed.

- The mirror's block run covers every trim code, and `model/mirror.va` takes the fitted share of each trim bit. The bits deliver much less than drawn, 0.80, 1.41, 2.74 and 5.81 steps of 1/64 at tt, 0.46, 1.01, 2.25 and 5.20 at slow and 1.16, 1.78, 3.18 and 6.36 at fast, against 1, 2, 4 and 8, with the law's residual under 50 ppm of I_L (search bench at each corner, this commit's tree). With the drawn law the model's search at tt ended at trim 12 where the transistors end at 14. With the fitted law it ends at trim 14, code 48 in the high range and trim 12, code 66 in the low range, where the calibration bench on transistors gives 14 and 48 and 12 and 67, so the trim step made the difference.
- The comparator's offset is fitted with VIN on buffer A's output, as the calibration meets it, and a first strobe that only sets the latch is left out of each ramp. The fitted offset is -0.35, -0.35 and -0.55 mV at tt, slow and fast, against +1.06, +0.76 and +1.36 mV with VIN on an ideal source. The comparator bench, which also has VIN behind the buffer but strobes once a microsecond and reads each decision at a few fixed levels, gave -0.59, -0.53 and -0.72 mV.
- The ladder is a network of unit conductances (`model/ladder.va`): one unit between nodes, two in series in each leg and in the termination, with each leg's conductance steered between the two buses by its bit. The fitted weights ride on it as the difference between each leg's current and its binary share, so at equal bus voltages the model gives the same currents as before. A bus that sits off VG now moves every leg's current as it does on the transistors, which gives the buffer's input error its part of the INL and the DNL (about 85 LSB times the error over V_L at the major carry). The unit conductance is I_L over V(N0) - VG from the ladder's run, 271 uS at tt. Each unit's relative error is a parameter, zero in the fit, which the `model_inl` bench draws.

With these changes the model bench gave 0.166, 0.223 and 0.144 LSB at tt, slow and fast (`signoff sim signoff/mistrim.toml model`, this commit's tree, no mismatch).

## Bench

The command bench `model` (`benches/model.py`) writes its decks into the run folder, each including the run's header and cells. It runs the block decks of `benches/model/`, the fit, the model deck over 256 codes (one operating point a code, 8-bit mode, high range, trim at reset) and the transistor deck, which is the dnl bench's staircase with a check that its operating point converged. It then prints `error_lsb`, the worst |V_model - V_transistor| over the 256 codes in LSB of the transistor transfer's end points. It exits with 1 when ngspice exits with an error, a log carries an error, an operating point gives no plot, a result file is missing, short or garbled, or a fit meets a value that is not physical.

The model deck also runs the comparator with its strobe held high against 0.30 V, and `model_decision_errors` counts the codes whose decision disagrees with the output more than 1 mV outside the comparator's loop.

## Figures

`signoff sim signoff/mistrim.toml model --corner CORNER -j 1 --out build/model_sim/CORNER` at each corner, with the bench, decks and models of commit fa8dcbb, drawn ladder extracted with capacitance only, every other block a schematic, no mismatch.

| figure | tt | slow | fast |
|---|---|---|---|
| model against transistors, worst code (LSB) | 0.155 | 0.213 | 0.129 |
| code of the worst difference | 212 | 212 | 2 |
| transistor LSB (mV) | 2.903 | 3.025 | 2.804 |
| I_L (uA) | 27.70 | 26.43 | 29.40 |
| VG_0 (V) | 0.10924 | 0.11492 | 0.10416 |
| R_VG (Ohm) | 3.83 | 4.18 | 5.98 |
| I_off (nA) | 38.0 | 6.6 | 198.5 |
| largest bit weight error (LSB) | 0.0059 | 0.0044 | 0.0144 |
| R_f, R_g (kOhm) | 26.80, 3.870 | 29.27, 4.226 | 24.39, 3.524 |
| buffer gain (dB) | 103.2 | 106.1 | 80.5 |
| buffer offset (mV) | 0.0106 | 0.0076 | 0.0832 |
| buffer fit residual (mV) | 0.005 | 0.001 | 0.279 |
| buffer bandwidth (MHz) | 1.18 | 0.98 | 1.46 |
| output range (V) | 0.032 to 1.168 | 0.030 to 1.050 | 0.034 to 1.284 |
| comparator offset (mV) | 1.06 | 0.76 | 1.36 |
| comparator hysteresis (mV) | under one step | under one step | under one step |
| run time | 5 min 22 s | 5 min 49 s | 5 min 37 s |

After the buffer's output pMOS went back to 0.5 um (note on the output pMOS length), `make model-params` ran the bench at the three corners at once on commit 6c89207:

| figure | tt | slow | fast |
|---|---|---|---|
| model against transistors, worst code (LSB) | 0.151 | 0.208 | 0.294 |
| code of the worst difference | 212 | 212 | 4 |
| buffer gain (dB) | 103.1 | 108.0 | 73.5 |
| buffer offset (mV) | 0.013 | 0.009 | 0.192 |
| buffer fit residual (mV) | 0.007 | 0.001 | 0.474 |
| buffer bandwidth (MHz) | 1.15 | 0.96 | 1.40 |
| output range (V) | 0.032 to 1.183 | 0.030 to 1.064 | 0.034 to 1.302 |
| comparator offset (mV) | 1.06 | 0.76 | 1.36 |

At fast the shorter output device lowers the buffer's gain at the low codes, the straight-line fit of the bus error leaves 0.47 mV at the ends of the sweep, and the worst difference moves to code 4. The fast figure is above the 0.25 LSB we aim at and well inside the 1 LSB row.

The tt and slow runs were made at the same time, and the fast run beside a run of the planted fault, on a machine shared with other work. The tt and slow runs were repeated on commits e12291f and 32c73d2, which change only the fit's printing and the bench's start, and gave the same figures in 4 min 20 s and 4 min 27 s.

The comparator's offset comes from runs with no mismatch, with VIN on a bench source and VTGT behind 1 kOhm onto the comparator's 10 pF. It therefore includes whatever kickback imbalance that arrangement gives, and we have not separated the two. Against OUTA behind its buffer the offset can differ.

At fast the buffer's gain changes along the output range, so the straight-line fit of the bus error leaves 0.28 mV (0.1 LSB) at the ends of the sweep.

## What the model leaves out

At tt the model sits above the transistors by an amount that follows the number of bits set, on average 0.03 mV with none set, 0.26 mV with five and -0.05 mV with all eight. The dump bus reaches VG through the 2.06 Ohm wire estimate, so it rises by up to 80 uV with the dump current while the output bus stays at VG_A. With legs on both buses that difference drives a current from the dump bus into the output bus through the ladder, and the current-only ladder model of that run had no path for it. An operating point of the run's transistor deck at code 212 (tt) with that wire set to 1 mOhm moved OUTA by +0.55 mV, from 0.45 mV below the model to 0.11 mV above it. The network ladder now has that path, but the model deck ties the dump bus to VG directly, so it still leaves the wire out. The worst codes at slow are the same, and their cause there was not checked.

The model also leaves out the change of the buffer's gain along the range, and the ladder's bus capacitance in the bandwidth, which was measured on buffer and feedback network alone into 10 pF.

## Planted fault

`tests/faults/driver_bit1_exchanged.patch` exchanges the OUTA and VG outputs of bit 1's drivers, so bit 1 and its twin steer the wrong way. In a patched copy of the project, `signoff sim signoff/mistrim.toml model --corner tt -j 1` gave `error_lsb` 2.17 LSB at code 214, against 0.155 LSB without the patch. The drivers are in none of the block runs, because the model takes the code bits directly, so the fit does not follow the fault and only the transistor staircase sees it. A fault in a block that the block runs cover (the feedback network, the ladder's twins) would be fitted into the model and pass. In the CI run on commit cb27927 this fault gave 2.16 LSB at tt and 2.33 LSB at fast, but at slow the faulty circuit's staircase was still moving when read (0.198 mV between the two reads, against the bench's 0.1 mV), so the bench gave no figure and signoff counted the fault as not caught. Why the faulty circuit settles more slowly at slow was not looked into. The fault stays in as a listed miss in `signoff/pending`.

`tests/faults/driver_bit5_inputs_exchanged.patch` exchanges the inputs of bit 5's two drivers, so that bit is inverted while each switch keeps its own driver, and every code lands 32 LSB from its place. It was added after that run for the model's agreement. `signoff run signoff/mistrim.toml --only faults` on a clean clone of commit c5d79f2 gave 43.0 LSB at fast, but at tt and slow the staircase, which now steps by up to 63 LSB where bit 5 changes, was still moving when read (0.43 and 1.63 mV), so the bench gave no figure there and the fault was not caught either. A fault that moves this bench's figure must leave the staircase's steps small enough to settle in its 1 us hold at every corner. Both driver faults stand in `signoff/pending` as listed misses. A scratch run with bit 1 inverted through its drivers' inputs instead of their outputs (a copy of commit 2cfa36c, not committed as a fault) gave the same 2.16 LSB at tt and 2.33 LSB at fast, and at slow again no figure, with 0.194 mV between the two reads against 0.043 mV on the clean circuit in the CI run. So the slow tail comes with the larger steps of an inverted bit, not with the order in which the switches open. At slow the staircase's 0.1 mV check refuses steps of a few LSB, so a fault meant for this figure must move the transfer smoothly, by more than 1 LSB, in a part that no block run covers. A second scratch run on a copy of commit 8ceec67, with buffer A's feedback network wired to channel B's range enable in the top cell (so it sits in the low range while the mirror stays in the high range), gave 154.5 LSB at fast, but at tt and slow, where OUTA starts on its lower clamp (12 mV at code 0 at tt), the staircase was still moving at some code when read, so again no figure there. Which code moved was not looked into.

## Failures met

- The first buffer model held its bus with a branch from the bus to VG, so the bus current returned through VG and raised it by R_VG times I_BUS, 0.1 mV. The first tt run gave 0.31 LSB, with the model 0.87 mV high at code 0 and 0.05 mV at code 255. The branch now runs from the bus to ground, and tt gave 0.155 LSB.
- ngspice prints "singular matrix: check node xbuffer.cz" before it falls back to gmin stepping at the buffer's operating points, which then converge. The bench read that line as a failure. It now takes an operating point as failed only when it gives no plot.
- A control line in the comparator deck used the parameter name `vdd`, which a control section cannot see (`RHS "vdd/2" invalid`). The deck now takes the supply from a `.csparam`.
