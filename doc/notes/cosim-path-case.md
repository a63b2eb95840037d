# d_cosim and capitals in the path

A bench that runs the controller through d_cosim found no controller when the project sat in a folder whose path holds capitals (`/work/varB`). ngspice lowercases the model file's path on the way to d_cosim, so it looked for `/work/varb/...`, and the searches never started.

The project must therefore be checked out under a path in lower case for the `cal`, `top`, `search_tb` and `cosim_smoke` runs. CI clones into such a folder. The benches were not changed.
