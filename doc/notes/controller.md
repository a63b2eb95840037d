# Calibration controller

The controller (rtl/controller.sv) runs at 4 MHz and finds the range trim and then the code of channel A against VTGT. Both searches are successive approximation from the most significant bit. With the bit under test set, a comparator decision of 1 (OUTA above VTGT) clears it. The trim search holds the code at the nominal code of the target (48 in the high range, 64 in the low range) and takes four steps. The code search then takes eight steps with the trim fixed.

## Step timing

| clock after a change | action |
|---|---|
| 0 | trim or code bit set |
| 6 | strobe rises (1.5 us of settling) |
| 7 | comp is registered, the bit is kept or cleared, and the next bit is set |

A step is 7 clocks, so a search takes 84 clocks (21 us). After reset the controller waits 80 clocks (20 us) for the bias, so a start taken at reset ends 41 us later.

## Status and held inputs

- A start is the rising edge of cal_start. One taken during the bias wait raises busy at once and runs when the wait ends.
- mode, range_a, range_b and host updates are held while busy is high. The last update seen while busy is applied one clock after busy falls, so code shows cal_code for one clock and then the host code.
- A start with mode_q = 1 is refused and raises cal_err, with busy and the code left alone.
- cal_done and cal_err hold until reset or the next start edge outside a search. A finished search sets cal_done, and cal_err as well when cal_code is 0 or 255.
- rst_n is asynchronous and returns every output to its reset value: code 0, trim 4, cal_code 0, every flag low.

## Verification

| bench | what it runs | result |
|---|---|---|
| tb/controller_tb.sv | Icarus, 17 cases around a testbench model of OUTA | failures = 0 |
| tb/reset_tb.sv | Icarus, 20 resets under random inputs, 27 output bits sampled | unknown_outputs = 0 |
| benches/cosim_smoke.sp | ngspice with d_cosim and Icarus, a resistor sum of the code compared with 0.30 V | cal_code = 63 at tt (57 fast, 70 slow), equal to floor(255 x 0.30 V / VDD) |

The testbench model of OUTA is the range table scaled by the trim factor (56 + trim)/64, a process scale and an offset. It is not the circuit. The expected trim and code come from plain scans over that model. Mutants of the RTL (a shorter bias wait, a 5-clock step, an update taken while busy, mode not held, dual mode accepted, no cal_err at 0, a wrong trim reset, an inverted decision) were each caught by the bench. The search against the Verilog-A model has not been run yet.

## Use in ngspice

rtl/controller_cosim.sv packs the ports into one 16-bit input and one 27-bit output, because d_cosim binds ports by position. The first node of each list in the deck is the most significant bit. `make -f mk/rtl.mk rtl` compiles it to build/rtl/controller_cosim.vvp, which a deck loads as `$ROOT/build/rtl/controller_cosim.vvp`.

Host inputs must change away from the rising clock edge, as they would on silicon. Through d_cosim an input that changes in the same time step as clk can be missed, as the note on the lost start pulse describes.
