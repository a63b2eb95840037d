# Start pulse lost in the d_cosim run

The first cosim smoke run never raised busy. The cal_start source rose at 6.0 us, which is exactly a rising edge of the 4 MHz clock, and both went through adc_bridge with the same 1 ns delay. Icarus received clk and cal_start in one step. The clocked block saw the new cal_start, so cal_start_q went high, but the continuous assignment that forms start_edge had not been updated yet, so the edge was lost. On the next clock cal_start_q was already high.

This is a setup violation of the bench, not a fault of the controller. We moved the host edges in the deck (reset release at 1.1 us, cal_start at 6.1 us) and the search then ran to cal_code = 63. Decks that drive host pins must keep their edges away from the rising clock edge.
