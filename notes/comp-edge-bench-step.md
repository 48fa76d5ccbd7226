# The edge-counting deck's step

## Failure

While comp_edge was written, on the comparator that then stood (bench runs of 2026-12-25):
- At a 2 ns and a 1.5 ns largest step the slow tail at fast showed three edges in samples 3 and
  7, where 1, 0.75 and 0.5 ns showed one: a count made by the step, not by the circuit.
- The ramp that locates the lower threshold stopped with "timestep too small" at a 50 ns step in
  typical sample 4.
- The lower threshold taken from the fall at the rail's rate, corrected by the rise's lag as the
  comparator bench corrects its ramps, was 2.3 mV off, so the tail that should creep through it
  never crossed.

## Cause

An edge count depends on every edge being resolved, and a comparator that regenerates at its
edge needs short steps there (notes on the steered comparator's stops). The lag of a fast crossing
is not the same both ways.

## Fix

The tails run at a 1 ns largest step and the crossings at the rail's rate at 1.5 ns (their counts
held at 0.75 ns: fast nominal and samples 7 and 8). The locating ramps take 2 ns: 20 ns held on
the landed comparator, but the steered one regenerates as it crosses and a Newton step across that
diverged. The deck locates both run-mode thresholds itself, on a ramp at 2 mV/us over the 12 mV
before the first edge at the rail's rate: the steered comparator's run-state threshold lies 1.5
to 2.8 mV below its test-mode one, so a tail placed from the test-mode threshold started past it.
Each tail then creeps from 1.5 mV before its located threshold to 1.5 mV past it: with the
steered comparator the lower tail's first edge came below vlo + 0.1 mV, where the landed one's
came 0.35 to 0.65 mV above it. A crossing whose first edge falls outside its own move, or whose
500 ns window runs into the next move, prints no count and so no edges_max.

With the landed comparator the deck as it stands gave 1 edge at every crossing at typical and
slow, and 3 at the fall at the rail's rate at fast (bench runs of 2026-12-25, nominal draws).
