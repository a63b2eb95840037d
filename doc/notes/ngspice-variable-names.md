# Loop variables in the crosstalk bench

The crosstalk bench runs its transient once a range. Its first loop used the range's name in an `if` (`if $range eq low`), which ngspice reads as a comparison of two vectors named `high` and `low`, and the run stopped with "vector high is not available". The second used a loop variable named `index_range`, and ngspice read `$ranges[$index_range]` as the variable `index` followed by text, so the run stopped with "index: no such variable".

The loop now counts passes with a variable of plain letters (`pass`) and compares numbers, as the step bench does.
