# Comparator bench stopped with timestep too small

With `tran 2n 18u` the comparator bench stopped at 10 us (a strobe edge) with `Timestep too small` on the supply branch, although `method=gear reltol=1e-4` was set. A print step of 1 ns, which also caps the internal step, ran cleanly at tt, slow and fast.

Two of 20 mismatch samples (seeds 9 and 14) then stopped the same way in the one-strobe offset search, at the strobe's rising edge (on clk and on vin). The failed step left the search's last decision stale, so that sample's offset was wrong by up to 0.5 mV. The search now runs at 0.5 ns. Both decks ran cleanly when rerun with that step, and the next 20-sample run completed every sample. The decision transient keeps 1 ns, which is about 35 s a run at tt.

## The model's comparator block run

After the low-range change (commit 0c2882a) the comparator block run of the model stopped at slow in CI, in the last ramp at 11.55 us (strobe 21), with `Timestep too small` on the clock node, so the model, model_inl and search_tb benches gave no figure at slow. Its clock came from the source through 200 Ohm onto 5 fF, a time constant of about 1 ps. The same deck, rerun alone from that run's folder, stopped at the same point. Each of three changes let it finish with the same thresholds (-0.3504 and -0.3496 mV): the clock through 1 kOhm, a 20 ns time-step cap in place of 50 ns, or 2 ns clock edges. A Gear order of 2 did not help. The clock now comes through 1 kOhm, as the other benches drive their pins, which costs no run time.
