# Calibration controller

The controller (rtl/controller.sv) runs at 4 MHz and finds the range trim and then the code of channel A against VTGT. Both searches are successive approximation from the most significant bit. With the bit under test set, a comparator decision of 1 (OUTA above VTGT) clears it. The trim search holds the code at the nominal code of the target (48 in the high range, 64 in the low range) and takes four steps. The code search then takes eight steps with the trim fixed.

## Step timing

| clock after a change | action |
|---|---|
| 0 | trim or code bit set |
| 6 | strobe rises (1.5 us of settling) |
| 7 | comp is registered, the bit is kept or cleared, and the next bit is set |

A step is 7 clocks, so a search takes 84 clocks (21 us). After reset is released the controller spends two clocks in its reset synchroniser and then waits 80 clocks (20 us) for the bias, so a start taken at reset ends 166 clocks (41.5 us) later.

## States

busy is bit 2 of the state register, so it is a flop output and always agrees with the state.

| state | encoding | busy | meaning |
|---|---|---|---|
| S_SETTLE | 000 | 0 | bias wait |
| S_IDLE | 001 | 0 | waiting for a start |
| S_HELD | 100 | 1 | bias wait with a start taken |
| S_TRIM | 101 | 1 | range-trim search |
| S_CODE | 110 | 1 | code search |

The unused encodings return to S_SETTLE, which passes to S_IDLE once the bias wait has run.

## Host inputs

The host pins are asynchronous to CLK. CAL_START, UPDATE, MODE, RANGE_A and RANGE_B each pass a two-flop synchroniser, and every later flop sees only the synchronised value. rst_n asserts reset at once and is released through a two-flop reset synchroniser, so the controller leaves reset on the second rising clock edge after rst_n rises. The host synchronisers are cleared by rst_n itself and already sample during those two clocks, so a CAL_START that is high when reset is released counts as a start.

| pin | latency after the pin changes |
|---|---|
| CAL_START | busy rises on the fourth rising clock edge |
| UPDATE | code takes DIN on the third rising clock edge |
| MODE, RANGE_A, RANGE_B | mode_q and the range outputs follow on the third rising clock edge, when not busy |

DIN is not synchronised. It is taken on every clock in which the synchronised UPDATE is high, into code when idle and into the held update when busy. DIN must therefore be stable from the rising edge of UPDATE until three clock periods (750 ns) after its falling edge. A pulse on UPDATE or CAL_START is seen only if it spans a rising clock edge with margin, so a host that is not timed to CLK must hold them high for more than one clock period.

## Status and held inputs

- A start is the rising edge of the synchronised cal_start, and it is judged one clock after it is seen. A start seen while busy is ignored. One taken during the bias wait raises busy at once and runs when the wait ends.
- A start is refused when the synchronised MODE is high in the clock of the edge or in the clock after it, or when mode_q is high. A MODE change made together with CAL_START is then caught even when its synchroniser resolves one clock after that of CAL_START. A refused start raises cal_err and leaves busy and the code alone.
- mode, range_a, range_b and host updates are held while busy is high. The last update seen while busy is applied one clock after busy falls, so code shows cal_code for one clock and then the host code.
- cal_done and cal_err hold until reset or the next start outside a search. A finished search sets cal_done, and cal_err as well when cal_code is 0 or 255.
- rst_n returns every output to its reset value at once: code 0, trim 4, cal_code 0, every flag low.

## Verification

| bench | what it runs | result |
|---|---|---|
| tb/controller_tb.sv | Icarus, 22 cases around a testbench model of OUTA, busy checked against the state after every clock | failures = 0 |
| tb/reset_tb.sv | Icarus, 20 resets under random inputs, 27 output bits sampled | unknown_outputs = 0 |
| benches/cosim_smoke.sp | ngspice with d_cosim and Icarus, a resistor sum of the code compared with 0.30 V | cal_code = 63 at 1.2 V (70 at 1.08 V, 57 at 1.32 V), equal to floor(255 x 0.30 V / VDD) |

The testbench model of OUTA is the range table scaled by the trim factor (56 + trim)/64, a process scale and an offset. It is not the circuit. The expected trim and code come from plain scans over that model. Mutants of the first RTL (a shorter bias wait, a 5-clock step, an update taken while busy, mode not held, dual mode accepted, no cal_err at 0, a wrong trim reset, an inverted decision) were each caught by the bench. Mutants of the synchronised RTL (the MODE pin left out of the refusal, the start judged in the clock of its edge with and without the MODE pin, no cal_err on a refusal, the host synchronisers held in reset with the rest) were each caught too. The note on the controller synchronisers gives the cases that cover the dual-mode start and the synchronisers. The search against the Verilog-A model runs in the search bench (note on the search bench), whose 42 cases passed in the CI run on commit cb27927.

Metastability itself is not simulated. The synchroniser case of the testbench forces a flop to the wrong value for one clock as a stand-in, and no MTBF has been worked out for the kit's flops.

## Use in ngspice

rtl/controller_cosim.sv packs the ports into one 16-bit input and one 27-bit output, because d_cosim binds ports by position. The first node of each list is the most significant bit. `make -f mk/rtl.mk rtl` compiles it to build/rtl/controller_cosim.vvp, and to build/rtl/controller_cosim_short_wait.vvp with a 4-clock bias wait.

A deck includes benches/controller_cosim.inc, which holds the controller instance, the bridges and the 4 MHz clock, and then one of two model files for the model controller_model: benches/controller_model.inc (20 us bias wait) or benches/controller_model_short_wait.inc (4 clocks). Both load the compiled RTL from $ROOT. The deck drives the host pins and dec, and reads the outputs on the nodes named after the controller's ports (code7 to code0, busy and so on).

Host inputs in the decks change 60 ns or more away from the rising clock edge. Through d_cosim an input that changes in the same time step as clk could be missed by the first RTL, as the note on the lost start pulse describes. The synchronised RTL samples every host pin into a flop first, so in Icarus such an edge is taken one clock later at worst, but the decks keep their offsets.
