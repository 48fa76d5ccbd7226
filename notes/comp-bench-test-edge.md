# Comparator bench: the divider's test pin stopped the ramp

## Failure

In the comp bench's ramp transient at code 16, slow_1p08V_m20C, the fall of test stopped the run
("Timestep too small; trouble with node en2", then "vref2" with a 200 ns edge).

## Cause

test also drove the divider's code select (code = test ? sar : trim). sar and trim carried the
same code, so the select changed nothing, but its minimum-size gates and the mux still switched at
the edge, the kind of fast edge across which a 20 ns step diverges (kit notes: timestep too small
is Newton divergence). Not traced further.

## Fix

Only the comparator's test pin moves; the divider's is held low through 10 kOhm, since its code is
the same on both paths.
