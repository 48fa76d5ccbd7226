# Trim bench: a mismatch sample's limit cycle does not fit its window

## Failure

The trim bench measures the trimmed and untrimmed VOUT over one whole limit cycle, from the first
rise of cmp after the window's start to the second. In the trim bench run of 2026-12-25 (01:03,
fixed windows of 2.6 us), mismatch sample 8 saw cmp rise at 3.15 us and again only at 5.32 us, a
cycle of 2.2 us, and its window closed at 4.6 us. The other runs' cycles took 0.5 to 1.15 us.
vout_trimmed_mismatch was therefore not measured for that sample.

## Cause

The comparator's hysteresis in that sample. A regulation of sample 8 at its found code 19, run by
hand on the trim bench's own deck with the tap and VOUT written out (8 us, 0.1 ns, typical
corner), shows cmp rising each time the tap falls to 0.5795 V (VOUT 2.908 V) and falling when the
tap reaches 0.5985 V to 0.6013 V: about 19 mV of hysteresis at the comparator's input, against 1.1
mV at the typical corner without mismatch. At 10 uA and the divider's current the rail droops about
70 mV a microsecond, so the 112 mV between the thresholds at VOUT (five times the input) takes about
1.4 us, and the burst 0.3 us more. The steady cycles took 1.62 to 1.66 us with 139 mV peak to peak
and a mean of 2.972 to 2.974 V; the first cycle after the wake took 1.94 us (182 mV). The
hysteresis is set by a ratio of device currents in the comparator's load, whose small devices
mismatch by more than that ratio (notes on the hysteresis spread).

## Attempts

1. Window for one cycle widened from 0.6 us to 2.6 us: every run but sample 8 fit (trim bench run
   of 2026-12-25, 01:03).
2. Windows that end with their cycle (this cut): the regulation deck pauses ngspice at each edge of
   cmp (`stop when`, then `resume`), so each window closes at its second rise however long the cycle
   is, and code 16 follows 1 us after the trimmed cycle. The regulation runs 16 us at most. In the
   trim bench run of 2026-12-25 (03:10) all eleven runs gave figures: sample 8 2.974 V (code 19,
   trimmed cycle 1.66 us), the eight samples 2.958 to 3.010 V, the corners 2.985 to 3.012 V. The
   regulations ended at 3.7 to 7.6 us instead of 8.7 us. Met.

## Fix

Attempt 2. The hysteresis spread itself is not fixed: sample 8's 139 mV of ripple would miss the
ripple row's 120 mV if that row were held over mismatch (it is held at the three corners, where it
gave 35 to 59 mV). A comparator whose hysteresis follows a ratio of bias currents, or load devices
large enough to match, is the next step (notes on the hysteresis spread).

## Later: the ripple after trim over the samples

The trim bench now also prints the trimmed cycle's peak to peak (trimmed_ripple_mv). In the trim
bench run of 2026-12-25 05:56 (all other figures as in the CI run of 04:32): 49.7, 52.2 and 30.5 mV
at the corners, and 25.5, 25.2, 98.6, 95.3, 98.9, 76.9, 25.0 and 139.0 mV over samples 1 to 8.
