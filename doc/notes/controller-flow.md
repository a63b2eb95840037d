# Controller through the stock OpenROAD flow

The controller is taken from rtl/controller.sv to a routed and filled GDS by the kit's own OpenROAD-flow-scripts on the ihp-sg13g2 platform. `flow/run.sh` calls the flow's Makefile with `flow/config.mk`, and the flow writes its results, reports and logs under the run folder it is given (`make flow` uses build/flow). The RTL is read through the slang front end, so the script takes the file as it stands and needs no change when the synchronisers are added. Nothing in the repository is written by the run.

The `flow` bench in the main configuration runs the flow afresh in its own folder and then reads the routed design (6_final.odb) in three OpenROAD sessions, one Liberty corner in each. Every session reads the committed SDC, propagates the clock, sets derates of 5 % early and late on cells and nets, and extracts parasitics with the flow's OpenRCX rules.

## Settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup and hold at both Liberty corners |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair leaves margin for the sign-off extraction |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks are off the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, as the sign-off tool's help on closing (ihp-sg13g2) gives it |
| FILL_CELLS | sg13g2_fill_1, 2, 4 and 8 | decap cells placed after routing can break spacing |
| USE_FILL | 1 | metal density fill in the GDS |
| SYNTH_HDL_FRONTEND, ABC_AREA | slang, 1 | SystemVerilog as written, and area mapping at a 250 ns period |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | a small block with ample room for the router |

We did not compare run times with and without the track and layer settings.

## Constraints

The clock is 250 ns (4 MHz) with 0.2 ns of setup and 0.05 ns of hold uncertainty. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

| ports | constraint | reason |
|---|---|---|
| comp | input delay 0 to 50 ns from clk | the comparator's latch changes only after strobe, which the controller launches |
| every output | output delay 0 to 50 ns | the ladder, the mirror and the comparator settle for 1.5 us, and the host samples the status pins |
| rst_n, mode, range_a, range_b, din, update, cal_start | max delay 25 ns from the pin, no hold or removal check | asynchronous to clk, and bounded to a tenth of the period so that din arrives with its update |

The worst setup slack is therefore on the 25 ns bound of the host pins. The worst path between registers and the comp path have close to 200 ns of slack.

## Figures

One run of `signoff sim signoff/mistrim.toml flow --corner tt --out build/flow_sim -j 1` on commit 8cdef7a printed the figures below. The bench took 2 min 35 s, of which the detailed router took 79 s, and `make flow` alone took 2 min 27 s. The flow uses two cores.

| figure | value |
|---|---|
| violations | 0 |
| setup_slack_slow_ns | 23.146 |
| hold_slack_slow_ns | 0.377 |
| setup_slack_fast_ns | 24.250 |
| hold_slack_fast_ns | 0.129 |
| power_uw (estimate) | 21.64 |

The layout has 55 flip-flops and 414 cells on a die of 22,000 um2, with 46 % utilisation. The clock tree has 9 buffers and 0.23 ns of setup skew at the flow's final report. The flow inserted one hold buffer, on comp.

- The bench fails when the flow, a report, a corner's session or a figure is missing or does not parse.
- `violations` is the number of markers in the detailed router's final report (5_route_drc.rpt) plus the nets that check_antennas finds on the final database. The router's report is empty when it is clean, so the bench also requires its count to equal the router's last summary line in the route log.
- The kit's extraction rules hold one corner. The bench scales resistance and capacitance by 1.11 at slow and 0.89 at fast to stand in for maximum and minimum RC, and uses them unscaled at typical.
- `power_uw` is an estimate at the typical corner (1.2 V, 25 C) from OpenSTA's default switching activity, not from a workload. Of the 21.6 uW, 14.6 uW is in the flip-flops (13.8 uW of it internal power), and the controller draws about 18 uA.

On the RTL with the synchronisers the same bench, in the CI run on commit cb27927, printed 0 violations, setup and hold slack of 23.919 and 0.303 ns at slow and 24.576 and 0.099 ns at fast, and 19.42 uW.

## Not covered

- The router's markers are taken before the fill cells and the metal fill are added, and no KLayout DRC was run on the GDS.
- The stock flow's LVS target fails as installed and was not used.
- The figures above are for the RTL without the synchronisers.
