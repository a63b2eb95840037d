# Dual-mode start and unsynchronised host pins

The first controller had two faults from the design review (findings R12 and R13). Both came from host pins that went straight into the clocked logic, and both are mended in rtl/controller.sv.

## Start taken in dual mode (R12)

The first RTL refused a start only on mode_q, the register of MODE. mode_q is loaded from the pin in the same clock as the start edge is judged, so a start that arrived together with MODE = 1 still saw the old mode_q of 0. This happened when reset was released with MODE and CAL_START both high, and when both rose in one clock from idle. An 8-bit search then ran for 84 clocks, mode_q was held at 0 while busy, and cal_err stayed low.

We ran the new cases of tb/controller_tb.sv against the first RTL in a scratch copy. Both failed, because the start was taken with cal_err low. From idle (mode_and_start_same_clock) the whole search of 12 strobes ran and set cal_done. At reset release (mode_and_start_at_reset_release) the start was held through the bias wait, and 5 strobes had come when the case checked 120 clocks after the release.

The fix judges a start one clock after its edge is seen. It is refused when the synchronised MODE is high in either clock or mode_q is high. The extra clock is there because MODE and CAL_START pass separate synchronisers, and a change made together on both pins can leave the MODE synchroniser one clock later. The case mode_synchroniser_late forces the first MODE flop low for one clock to show this. With the pin left out of the refusal, or with the start judged in the clock of its edge, that case fails.

## BUSY stuck high (R13)

In the first RTL CAL_START fed the start decode directly, and the decode fed most of the registers, among them a separate busy flop and the state. An edge inside the setup window can be captured by some of them and missed by others. Busy was set only by a taken start and cleared only at the end of the code search, so busy captured high with the state still idle never cleared, and every later start and update was held until reset.

Icarus has no setup window, so we stood in for the split capture by forcing the busy flop of the first RTL high for one clock from idle. After 1000 clocks busy was still 1 with the state idle and no strobe, and a later start and update changed nothing (code 00, cal_done 0). In a second run, the first RTL lost a start whose edge fell on the rising clock edge (case start_at_clock_edge, busy never rose), the same race as in the note on the lost start pulse.

The fix has three parts:

- CAL_START, UPDATE, MODE, RANGE_A and RANGE_B pass two-flop synchronisers, so the logic after them sees each pin change in one clock.
- rst_n is released through a two-flop reset synchroniser. The host synchronisers are cleared by rst_n itself, so a CAL_START already high at the release is still seen as an edge.
- busy is bit 2 of the state register, and the start held during the bias wait is the state S_HELD rather than a flag of its own. busy and the state cannot disagree.

The case start_synchroniser_split forces either CAL_START flop to the wrong value for one clock, at five delays around a start pulse and with the pin low, 20 splits in all. Every split ends idle with either no search or a whole one, busy agrees with the state after every clock, and a later start runs to the expected code. A bench monitor checks busy against the state in every case.

## Runs

| run | result |
|---|---|
| `make tb` (controller_tb, 22 cases; reset_tb) | failures = 0, unknown_outputs = 0 |
| planted reset fault, applied to a copy of the tree | unknown_outputs = 8 (cal_code) |
| yosys `synth -top controller` on rtl/controller.sv | 65 flops, no latch, `check` reports 0 problems |
| verilator `--lint-only -Wall` | no warnings |
| bench cal through `signoff sim` at tt, no mismatch | error_high_mv = 1.8867, error_low_mv = 1.1435, codes 48 and 66, trims 14 and 12 (first RTL: 2.1719 and 1.158 with the same codes and trims) |
| bench top through `signoff sim` at tt | cal_done = 1, cal_err = 0, cal_error_mv = 2.1742, settle_lsb = 0.1526; the first host code change comes at 50.76 us, on the third rising clock edge after UPDATE rises |
| benches/cosim_smoke.sp, plain ngspice at 1.2 V | cal_code = 63, busy rises at 7.01 us (6.26 us before), cal_done at 42.51 us (42.01 us before) |

Metastability itself is not simulated, the forced flops only stand in for it. The controller has not been through the OpenROAD flow yet.
