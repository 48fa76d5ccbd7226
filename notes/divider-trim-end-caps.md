# Divider compensation split by the trim steps

## Failure

A scratch variant compensated the string with one cap_cmim from vout to t0 (the top of the trim
steps) and one from t31 (their bottom) to vss, in the ratio of the upper and lower strings. In AC
at the typical corner (schematic) t0 followed vout to 0.85 at 100 MHz and t31 fell to 0.002,
instead of both staying near 0.2.

## Cause

The 164 kOhm of trim steps lie between the two caps. At high frequency the caps do not form a
divider with each other: each holds its own end of the trim steps to its own rail, and the steps
divide between them.

## Fix

Both caps meet at one node, t16, the nominal tap. The steps then carry the small gradient between
codes resistively. A code far from 16 sees up to 9% of its change (the share of the steps between
it and t16) arrive with the upper string's own time constant, which the tap divider hides from
the 50% lag.
