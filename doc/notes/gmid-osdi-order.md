# gm/ID sweep could not find the PSP model

The first gm/ID deck loaded the PSP OSDI library with an `osdi` line inside `.control`. ngspice parses the netlist before the control block runs, so every `psp103va` model was ignored and the kit's subcircuit failed with `Unable to find definition of model`.

The builder now writes a `.spiceinit` with the `osdi` lines into each run folder and starts ngspice there, so the models are loaded before the netlist is read.
