# Comparison in a let line

`let x = (a > 180)` in a control block failed with `RHS ... invalid`, and later lines that used `x` failed too. ngspice takes `>` on a command line as output redirection, so the expression was cut at that point. The loop testbench writes comparisons as `gt`, `lt` and `le` everywhere, including its `if` lines.
