# Comparator bench stopped with timestep too small

With `tran 2n 18u` the comparator bench stopped at 10 us (a strobe edge) with `Timestep too small` on the supply branch, although `method=gear reltol=1e-4` was set. A print step of 1 ns, which also caps the internal step, ran cleanly at tt, slow and fast.

Two of 20 mismatch samples (seeds 9 and 14) then stopped the same way in the one-strobe offset search, at the strobe's rising edge (on clk and on vin). The failed step left the search's last decision stale, so that sample's offset was wrong by up to 0.5 mV. The search now runs at 0.5 ns. Both decks ran cleanly when rerun with that step, and the next 20-sample run completed every sample. The decision transient keeps 1 ns, which is about 35 s a run at tt.
