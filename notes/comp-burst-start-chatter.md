# The comparator decided twice: its hysteresis came 50 ns after its own edge

## Failure

In the CI run of 2026-12-25 14:04 the trim bench's mismatch sample 1 gave a trimmed window of
32 ns with 3.6 mV peak to peak: cmp fell about 20 ns after a rise at a burst's start and rose again
about 10 ns later. The design review of the landed hysteresis (RV9) found the same at the
comparator alone: with VOUT falling at 0.1 V/us to 2.94 V and then held, so that the tap creeps
through the lower threshold on the divider's slow tail, out rose, fell 8 to 14 ns later and rose
again in samples 1 and 2 at typical, and at the fast corner 7 of 8 samples decided two or three
times at the rail's rate.

The benches added for it showed it on the comparator of that landing (bench runs of 2026-12-25,
nominal draws unless named):
- comp_edge: 3 edges after the first edge of the fall at the rail's rate at fast, nominal and in
  samples 1 to 4 and 6 to 8; 3 edges on the slow tail of the fall in samples 4 and 7 at typical.
- cmp_min_gap: cmp's shortest low time in top_reg's window was 9.1 ns at fast (178 ns at typical,
  376 ns at slow); in the efficiency bench's window 22.6 ns at typical and 11.4 ns at fast. In the
  CI run of 21:24 the trim bench's regulations gave 10.8 ns at fast and 14.7 ns in sample 1, and
  144 to 382 ns at the other corners and in the other samples.

## Cause

As the review measured on sample 2's nodes: the hysteresis current i_h was switched on and off at
the foot of its four-unit stack. When out rose, the switch pulled the stack's foot hb down at
once, but the inner nodes h3, h2 and h1 discharged in turn through the bias-limited bottom device,
so i_h reached node a only about 50 ns after the decision that it should hold. The edge also
pulled nb down through the stack's capacitance, the weak-inversion tail dropped about 15 %, a and
b rose together, and in a mismatched sample that common-mode step carried s2 back over the gate's
trip point. The supply and the mos cap on h3, suspected first, were not the cause (both checked
on copies of sample 1's deck).

## Fix: the hysteresis current steered

cells/ar_comp.spice now sinks its hysteresis current i_h all the time and steers it, so no node
of its stack moves at a decision and nothing kicks nb:
- a stack of seven bias units (1u/4u, gates on nb) from node hd to vs sinks i_h, 1/35 of the
  five-unit tail; i_h / gm then lies either side of the balance point, so the thresholds are
  2 i_h / gm apart and i_h is about half of the old one per threshold;
- two switches (sg13_lv_nmos 0.3u/0.13u) from a and from b to hd, gated by ga = out or test (made
  from s3, whose nmos source is lifted to vin in test mode, so no node of the gate floats) and
  gb = not ga;
- each of a and b runs 0.3 fF of wire beside the other phase, which cancels the switches' gate
  kick: without it the kick opposed every decision and the delay at slow grew by 2 to 3 ns;
- a mos cap of about 50 fF from hd to vs (w 4u, l 2u) holds hd while both switches are off for a
  fraction of a ns at each decision, and an sg13_hv_pmos (0.3u/0.4u, gate en) ties hd to vin in
  shutdown: the cap to vs lifted hd to 1.89 V at fast when vs rose at shutdown (lv rating). To vss
  or vin instead, the cap made the delay at fast 44 ns.

Bench runs of 2026-12-25 (schematic, `signoff sim`): the comparator bench gave hysteresis at
VOUT of 10.98 to 13.18 mV at slow, 14.16 to 17.02 mV at typical and 17.62 to 21.22 mV at fast over
codes 0, 16 and 31, 13.92 to 17.83 mV over the 8 samples at typical, delay at 2 mV 25.7, 17.5 and
16.5 ns (slow, typical, fast), headroom 99.7 mV and more, test-mode thresholds 0.002 to 0.005 mV
apart. comp_edge gave one edge at every crossing, nominal at the three corners and in all 24
samples (8 at each corner). The efficiency bench at typical gave cmp's shortest gap 121.7 ns at
0.1 ns and 147.1 ns at 0.2 ns. The run-mode upper threshold lies 1.5 to 2.8 mV below the
test-mode one at VOUT, since the steering starts as s3 moves. The comparator bench and comp_edge
needed shorter steps and test-mode starts for it (notes on the steered comparator's stops), and
the model bench's comparator deck a transient operating point at slow (notes on the model bench's
comparator operating points). The whole sign-off's figures are in the README's results.
