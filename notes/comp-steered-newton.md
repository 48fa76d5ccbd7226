# The steered comparator stopped the benches

## Failure

The comparator with its hysteresis current steered (notes on the chatter at a burst's start, its
attempt) stopped the comparator bench in one run in three over the corners and the eight samples
at each (30 runs): "timestep too small" on the slow ramps through a threshold, and "transient op
failed" in the test-mode operating points of the code loop. Once the bench finished, the
whole-rail benches stopped too (bench runs at 0.1 and 0.2 ns, nominal draws):
- the efficiency bench at typical and the model bench's rail deck (the same rail at 20 uA) at
  2.100 us, at both steps, as cmp rose into the clock driver's gating latch (every comparator node
  had settled; cmp was at 0.51 to 0.72 V);
- the model bench's comparator deck at slow: gmin and source stepping failed at the first point of
  its dc sweep, which the bench refuses;
- comp_edge: "transient op failed" in 2 of 24 samples;
- the trim bench woke two of its three decks from VIN = 0 in each of its three corner runs (the
  operating point not found cleanly), against eight of eleven runs with one or two in the CI run
  of 14:04.

## Cause

Two causes, found on copies of the failing runs' decks:
- Operating points. The first steering gate was a nand of s3 and not test. In test mode, in the
  run state, both of its series nmos were off and the node between them floated. With it gone the
  failing operating points converged.
- Ramps. The bench crossed each threshold at 2 mV/us with a 10 or 20 ns largest step, which the old
  comparator took, since its hysteresis arrived 50 ns late and nothing regenerated at the edge. A
  copy of a failing deck printed every node at the last points before the stop: s2 at 0.537 V and
  s3 at 0.53 to 0.55 V, both in the gate's high-gain region, ga moving from 0.19 to 0.42 V, out not
  yet moved. The steering loop (s3, ga, the switches, a and b, s2) was crossing its unstable point
  slowly, and a Newton step across the regeneration diverged (the kit notes: the PSP model has no
  voltage limiting). Without the kick cancellation the regeneration was slower and all eight
  failing decks finished at 10 ns, but the delay at slow reached 29.7 to 34.3 ns in samples.

## Attempts

Each on the eight decks that had stopped (the sign-off's seeds):
1. 50 fF on hd, 10 ns step: two of the eight still stopped.
2. The steering driven from out through gates of 1 um length (slow edges), 10 ns: two stopped, and
   the delay at slow reached 30 to 33 ns.
3. chgtol=1e-17 with a 4 ns step: 4 of the 30 runs of the whole bench stopped.
4. A 2 ns step: the eight decks finished.

## What was changed, and what is left

These changes went with the steered comparator and landed with it in cells/ar_comp.spice and the
comparator bench:
- The steering gate lifts its nmos source to vin in test mode instead of breaking it with a second
  series device, so no node of the comparator floats.
- The comparator bench takes a 2 ns largest step on its ramps, with chgtol=1e-17, test falls in
  2 ns (a logic edge, where it took 200 ns), and xdut is held in test mode through xcmp's part, so
  its state is unique in xcmp's operating points. To pay for the step, only code 16 is ramped: the
  comparator's input draws no dc current, so its thresholds at the tap are the same at every code,
  and the hysteresis at VOUT at codes 0 and 31 is code 16's scaled by the ratio of the codes'
  test-mode thresholds at VOUT, which the bench measures at each code. All 30 runs then finished
  (2695 CPU s, 90 s a run against about 45 s before).
- Offsets in the new draws reached about 25 mV at the tap, so the threshold sweeps at VOUT now span
  +-300 mV around the operating point's estimate (sample 8 fell outside +-120 mV at every corner).

What became of the whole-rail stops, with the comparator as it landed (bench runs of
2026-12-25, after the tie of hd to vin in shutdown was added):
- The efficiency bench at typical finished at 0.1 ns (28.51 %) and at 0.2 ns (28.61 %), and the
  model bench's rail deck at typical and slow finished. The stop at 2.100 us had moved away once
  the cell changed, so it was a divergence of that one trajectory, not a fixed one; CI's runs are
  the check that none stops.
- The model bench's comparator deck at slow: each operating point of its stop state failed gmin
  and source stepping and was found by ngspice's transient operating point, which the bench now
  accepts for that point and no other failure (notes on the model bench's comparator operating
  points).
- comp_edge: the failed operating point (one of 24 samples, typical sample 1, test low with the
  input 30 mV below the nearest threshold) was found once the deck started that transient in
  test mode, where the steering is held, with test falling at 50 ns; both transients that
  started with test low now start so. The same deck then gave one edge at every crossing in all
  24 samples and at the three corners.
- The trim bench's operating points are counted by its wakes figure in the CI run (README).
