# Bench figures vanished after a second transient

The comparator bench runs its decision transient and then one short transient per bisection step. Every `tran` opens a new plot, and vectors made with `let` in the earlier plot are no longer found, so the bisection bounds and the first figures read as missing (`RHS "middle" invalid`).

We now copy each figure into a control variable with `set name = "$&vector"` before the next `tran`, and carry the bisection bounds as variables. Vectors from `.csparam` live in the constant plot and stay visible.
