# The model bench's comparator deck: operating points of the steered comparator at slow

## Failure

With the steered comparator (notes on the chatter at a burst's start) the model bench's
comparator deck stopped at slow: "Warning: source stepping failed" at its first operating point
(VOUT held at 3.0 V, code 16), which the bench refuses (bench run of 2026-12-25). ngspice then
found the point with its last fallback, the transient operating point ("Transient op finished
successfully"), and every later analysis of the deck ran.

## Cause

Found on copies of the deck's operating point alone (VOUT at 2.85, 3.0 and 3.15 V; the three
corners; variants of the comparator on copies):
- Dynamic and true gmin stepping failed at every corner where the comparator was in its stop
  state (3.0 and 3.15 V; 30 mV of overdrive at 3.15 V, so the point is unique there), and source
  stepping then found it at typical and fast, not at slow. In the run state (2.85 V) each point
  converged at once, as did every point of the landed comparator.
- With the steering loop cut (both switch gates tied) the points converged at typical; with the
  steering held in the stop position it failed again at slow. With the seven-unit stack made one
  unit, or the kick-cancelling caps removed (no dc element), some corners converged and others
  did not; longer switches (l 1 um) and ten times the iteration limit did not help. The
  homotopies' paths fold somewhere between a large gmin and none, through the steering loop and
  the high-impedance node hd, and which corner meets a fold follows small changes of the matrix:
  no single device was the cause.

## Fix

The bench accepts a failed source stepping where ngspice's transient operating point then
finished, for that point, and still refuses a failed transient operating point, a second failure
without one, and every other error (tests/test_model.py). The transient operating point is a dc
solution reached by ramping the sources with the capacitors in place; the deck's sweeps are then
checked as before (one crossing each, the right way). The comparator was not changed for it.

## The same failure in other benches, and what each does

The CI run of 2026-12-25 23:46 (clean clone of 7b43851) showed it beyond the model bench:
- The divider bench (32 operating points of its code loop at VOUT 3.0 V, then its transients, the
  comparator on the tap as its load, test low) failed ngspice's transient operating point once at
  typical and six times at slow. The bench now holds the comparator's own test input high (its input capacitance moves by
  about 0.05 fF of 15.2 fF between its states, and test mode holds the run state's steering), and
  then ran at the three corners (bench runs of 2026-12-26).
- The trim bench's two regulation decks start from the rail's operating point with test low and
  the tester above the threshold (the comparator's stop state); the bench probes each deck for
  1 ns and wakes it from VIN = 0 where the probe shows trouble. Its wakes figure was 2 in eight of
  the eleven runs, 3 in samples 1 and 5 (the search deck, which starts in test mode, woke there
  too) and 0 in sample 7. A wake costs CPU but no figure. So, against the review's question, with
  nothing of the comparator floating the trim bench's decks found their operating points less
  often, not more (8 of 11 runs woke one or two decks with the comparator before).
- comp_edge starts each transient in test mode (notes on the steered comparator's stops).
- The plots' threshold bench (benches/plot_trim.sp, outside CI) failed the same way at slow in
  `make plots` of 2026-12-26 and now holds its comparator load in test mode like the divider bench.
  The unburned-code bench, whose comparator load also sits with test low, was left as it is; in
  the CI run of 2026-12-26 14:12 the sign-off noted that its operating point at typical and slow
  came from the transient fallback, which finished, and the unburned code's ratio agreed with
  code 0's within 0.02 % at each corner.
- Later, the trim bench's regulation decks start in the comparator's run state (the tester below
  the threshold), whose operating point converged at the three corners; in the CI run of
  2026-12-26 14:12 2 of 22 regulation decks woke (notes on the trim bench's CPU).
