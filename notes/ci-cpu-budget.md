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


## Round 5: the CPU of each bench, and three more cuts

Each bench was run once at typical with `/usr/bin/time` (2026-12-26, bench runs at one corner with
up to seven other ngspice runs on the 8-core machine), to see where the CPU goes:

| bench | CPU s a run | runs in CI | CPU s in CI, from these |
|---|---|---|---|
| trim | 559 (typical), 696 (slow), 622 (fast), about 870 a sample (samples 1 and 2) | 11 | about 7,500 |
| model | 816 | 3 | about 2,450 |
| startup | 681 | 3 | about 2,040 |
| stress | 1314 | 3 | about 3,940 |
| comp (its two decks) | 283 | 3 corners, 8 samples | about 2,000 |
| comp_edge | 67 (typical), 80 (fast) | 27 | about 1,900 |
| top_reg | 562 | 3 | about 1,690 |
| eff | 360 | 3 | about 1,080 |
| shutdown | 874 (typical) | 1 | about 870 |
| pump (signoff/ar_pump.toml) | 172 | 9 | about 1,550 |
| divider | 145 | 3 | 435 |
| unburned | 36 | 3 | 108 |

Cuts, each measured before it was kept:
1. The level-shifter bench's transients had no largest step, so ngspice took the 20 ps print step as
   its largest: 400,000 points a transient. With a 1 ns largest step the bench took 6 CPU s against
   173 s, with its delay 3.700 against 3.697 ns (the edges set their own short steps).
2. comp_edge's slow tails crept from 1.5 mV before each threshold to 1.5 mV past it at 0.4 mV/us
   at VOUT, 7.5 us a tail at the 1 ns step, though the first edge comes near the threshold and the
   count closes 500 ns after it. Each tail now runs from 1 mV before to 0.5 mV past: 67 against 88
   CPU s at typical, one edge at every crossing at typical and fast and in eight samples at fast,
   the tap's rate before each tail's edge 0.079 and 0.087 mV/us (0.080 and 0.081 before).
3. The trim bench's regulation decks start in the comparator's run state rather than its stop
   state, whose operating point failed and made the decks wake from VIN = 0 (notes on the trim
   bench's CPU): no deck woke at the three corners or in sample 2, one in sample 1. The window now holds
   two whole cycles, since one cycle's mean depended on which of the alternating short and long
   cycles came first, and the second cycle costs about what the wakes saved: 559 against 634 CPU s
   at typical.

Tried and dropped: top_reg and eff started from their operating point with VIN and en up and VOUT
at 2.95 V (.ic), their windows from the first cmp rise after 0.6 us (or 1.2 us for eff) rather
than 2 us. The runs took half the CPU (top_reg 282 against 562 s, eff 184 and 215 against 360 s at
typical), but the figures moved: eff 26.88 % (window from 0.6 us) and 26.85 % (from 1.2 us)
against 28.61 %, top_reg's supply current 106.2 against 99.8 uA, its ripple 48.3 against 52.6 mV.
The rail is the same in both once it regulates: over the last two whole cycles of each (a copy
of top_reg at typical with every node saved, woken and run to 4.6 us at 0.1 ns, against the same
deck from its operating point to 2.2 us at 0.2 ns), VIN's current was 105.2 and 106.6 uA, VOUT's
mean 2.9732 and 2.9738 V and vb2 2.320 and 2.319 V. The figures moved because the limit cycle
alternates between short and long cycles (0.28 and 0.53 us at typical), whose supply current
and efficiency differ, and a window of about 2 us holds a different mix of them when it starts
elsewhere: the woken deck's own window (2.32 to 4.34 us) gave 99.8 uA. A head start would need
windows that hold whole pairs of cycles; a tenth of the efficiency row's margin is 1.1 points, so
it was not taken.

What remains is the simulated time of whole-rail transients at the 0.1 or 0.2 ns step that the
kit's models need (notes on whole-circuit transients that stop with "timestep too small"), times
the runs that every row, corner and sample needs. From the table the sum comes to about 24,000
CPU s before the pump configuration's nine runs, so CI does not fit 14,400 CPU s with these
benches, and no lever measured so far closes that gap without dropping rows, corners or samples,
which this issue rules out.

The CI run of 2026-12-26 14:12 (clean clone of 2ed68ac) ended SIGNOFF PASS in both configurations
and took 4097 s of wall time and 31,998 CPU s. The machine was slower than in the run of 00:53:
benches that did not change took 40 to 75 % longer in wall time (stress 2220 to 2455 s against
1454 to 1585 s, the comparator bench 174 to 227 s a deck against 99 to 120 s), so the two sums do
not compare; the cuts above are each measured against the bench as it was, on the same machine.
ci_cpu stays listed.

Since round 5 (not cuts, but changes that move the sum): the efficiency bench and the model
bench's rail run now start from their operating point, since their woken windows lay in the
settling of the limit cycle (notes on the efficiency windows); the efficiency bench takes 0.1 ns,
432 CPU s a run against 360 s, and the model bench 622 against 816 s (means of the three corners,
2026-12-27). The sleep bench adds one run of 95 CPU s at fast. The stress bench runs a deck that
stops once more at 0.07 ns: in the CI run of 2026-12-27 04:13 its run at typical stopped at
5.75 us and ran again (2777 s of wall time against 1562 and 1743 s at fast and slow). That run
took 23,364 CPU s and 3047 s in all; ci_cpu stays listed.
