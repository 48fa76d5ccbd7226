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
