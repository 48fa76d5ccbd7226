# The comparator chatters at the start of a burst in one trim sample

## Failure

In the CI run of 2026-12-25 14:04 the trim bench's mismatch sample 1 gave a trimmed window of
32 ns with 3.6 mV peak to peak (ripple_mismatch, met, but not on a limit cycle). Its regulation deck,
run again by hand with the tap saved, shows the same at each burst's start: cmp rises at the lower
threshold (VOUT 3.005 V), falls about 20 ns later with VOUT at 3.003 V and the tap 0.1 to 0.3 mV
lower than at the rise, rises again about 10 ns later, and the burst then runs on to about 3.026 V.
The other ten trim runs and the corners' top_reg, eff and startup runs gave whole cycles of 0.21 to
0.5 us.

## Cause

Not established. The tap does not cross a threshold: the comparator turns against its input, so
something at the burst's start reaches its inner nodes or its inputs. Two suspects were run out on
copies of sample 1's regulation deck (same draw):
- the mos cap on the stack's node h3: made minimal (0.15 um by 0.13 um), the deck gave the same
  window (31 ns);
- the supply: with the comparator alone on a separate, clean 1.2 V source (a diagnostic copy
  only), the window was the same to 0.1 ns (2.0466 to 2.0791 us).
Left to check: kickback of the comparator's own switching (node a as the hysteresis current turns
on) through the input pair's gate-drain capacitance onto vref (10 kOhm from the bench's source)
and onto the tap (the mux's 0.1 to 2 MOhm).

## Fix

None yet; listed in signoff/pending (comp_burst_chatter).
