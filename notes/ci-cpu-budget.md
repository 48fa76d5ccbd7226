# CI's CPU over its budget

## Failure

CI must fit 14,400 CPU s in all (so that a 2-core machine lands a change inside CI's 120 minutes),
and wall at most 30 minutes on 8 cores. The sign-off as landed spent about 27,400 CPU s: one run
of each bench at typical, times the runs that CI makes (`/usr/bin/time`, 2026-12-25), with the
trim bench's eleven runs at about 10,300 s, the stress bench's three at 3,350 s, the start-up
bench's three at 3,040 s and the pump bench's nine (three corners, and the two planted faults at
each) at 4,100 s.

## Cause

Every whole-rail transient needs the 0.1 ns largest step (notes on the simulation stops), so its
CPU follows its simulated time, about 100 CPU s per simulated microsecond; loading the kit's PSP
devices takes about 85 % of it. The benches simulated well past the point where their figures were
known, and the trim bench woke the rail twice a run.

## Attempts

1. The trim bench (notes on the trim bench's CPU): each deck from its operating point, the search at
   a 2 ns largest step, the two regulations side by side and each only one cycle past its start.
   About 350 to 440 CPU s a run where no deck wakes, against 934 s.
2. The whole-rail benches end at their window's last cmp edge (top_reg 439 to 381 s, eff 458 to
   343 s, the model bench 627 to 453 s), start-up once VOUT has stayed in its band over two whole
   cycles (1011 to 792 s), the shutdown bench at a 0.2 ns step (1053 to 576 s), the pump bench on
   KLU (456 to 190 s). Dropped: a head start nearer the limit cycle (the rail overshot to 3.20 V),
   breakpoint trains (more points than the 0.1 ns step).
3. The stress bench ends 0.5 us after its second wake (1082 to 866 s at fast), the start-up bench
   wakes at 0.3 us (792 to 656 s at typical), the pump bench ends at 3 us (190 to 131 s). Dropped:
   the stress sequence 0.7 us earlier, which moved hv at fast by 20 mV.

## Result

The CI run of 2026-12-25 14:04 (clean clone, 8 cores, both configurations side by side) took
15,436 CPU s and 2259 s of wall time: 7 % over the CPU budget and 26 % over the wall time. Both
stay listed in signoff/pending (ci_cpu). What is left is mostly simulated time that the figures
need: eleven trim runs (each a 10 us search and two regulations, eight of them with a deck woken
from VIN = 0 since its operating point was not found cleanly), three stress sequences of 10.5 us
and three start-ups of 6 to 8 us, each at about 100 CPU s per microsecond. Operating points found
cleanly (fewer trim decks woken) and a shorter trim search (fewer settling cycles per
decision, which the logic's bench would have to show) are the next levers.


## Round 4, with the steered comparator

The comparator that decides once (notes on the chatter at a burst's start) landed with the rows
that show it, and CI rose:
- comp_edge: 27 runs (nominal and 8 samples at each corner), 79 CPU s at typical, 55 to 69 s of
  wall each in CI.
- The comparator bench ramps its thresholds at a 2 ns step (notes on the steered comparator's
  stops): 215 CPU s for its two decks at typical, 99 to 120 s of wall a deck in CI, against 38 to
  86 s before.
- The trim bench's regulation decks start in the comparator's stop state with test low, where
  the steered comparator's operating point is not found cleanly, so they woke from VIN = 0 in ten
  of the eleven runs (notes on the model bench's comparator operating points).
- A 0.2 ns step was taken by startup, eff and the trim regulations; top_reg and stress stopped at
  it in CI and stay at 0.1 ns (notes on the whole-rail benches at 0.2 ns).

The CI run of 2026-12-26 00:53 (clean clone of 3f2dc2a) took 23,705 CPU s and 3042 s of wall
time, both still listed in signoff/pending (ci_cpu). Levers left, none measured yet: regulation
decks that start in test mode with the divider settled (no wake), comp_edge's tails at a larger
step away from the crossing, and the comparator bench's ramps shortened to the span that the
thresholds need.
