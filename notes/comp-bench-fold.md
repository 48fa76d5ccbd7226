# Comparator bench: operating points and dc sweeps at the hysteresis fold

## Failure

With the comparator on the real divider, the comp bench stopped at slow_1p08V_m20C: its first
operating point, with VOUT at 3.0 V, gave NaN on every node ("Transient op failed, timestep too
small"). Once the operating points moved, a dc sweep of VOUT in 0.1 mV steps through the upper
threshold failed at its jump ("Timestep too small; vvo = 2.74081"); the same sweep in 0.2 mV and
0.07 mV steps passed, and raising itl2 mended code 0 and broke code 16.

## Cause

With the hysteresis active the circuit has two solutions between the thresholds and one fold at
each. 3.0 V at code 16 lies at the threshold, and a sweep must jump branches at the fold; the
kit's PSP model has no voltage limiting (kit notes), so Newton from the old branch can diverge,
depending on the step.

## Fix

No analysis of the bench solves at a fold. Operating points sit where the state is unique (VOUT
2.6 V, below every threshold; the headroom point with test high, where the hysteresis is held and
the transfer is continuous). The dc sweeps run in test mode only, which gives the run-state
threshold statically; the other threshold comes from transient ramps (notes on the ramp lag).
